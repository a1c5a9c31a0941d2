import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

from model import residual  # noqa: E402
from model_bench import CAP, LEAD, Vote, reference_trim  # noqa: E402

SLOW_PS = 7600


def votes(pattern, lp=0, low_ps=2500):
    # pattern: 1 or 0 for a decision, None for an enabled edge without VALID
    return [Vote(ps=index, cycle=index, lp=lp, low_ps=low_ps, valid=outp is not None, outp=outp)
            for index, outp in enumerate(pattern)]


def test_clean_search_keeps_the_bits_where_p_still_leads():
    # P stronger: BN trimmed, and each bit is kept while P stays ahead
    lead = LEAD["fast"]
    pattern = [1] * lead
    for keep in (1, 0, 1, 1, 0, 0):
        pattern += [1 if keep else 0] * lead
    assert reference_trim(votes(pattern), SLOW_PS) == 0b0101100


def test_ties_run_every_step_to_its_cap():
    alternate = [index % 2 for index in range(7 * CAP["fast"])]
    assert reference_trim(votes(alternate), SLOW_PS) == 0b1000000
    assert reference_trim(votes([None] * (7 * CAP["fast"])), SLOW_PS) == 0b1000000
    assert reference_trim(votes([None] * (7 * CAP["fast"] - 1)), SLOW_PS) is None


def test_lownoise_votes_after_a_short_low_phase_do_not_count():
    pattern = [1] * (LEAD["lownoise"] * 7)
    assert reference_trim(votes(pattern, lp=1, low_ps=20000), SLOW_PS) == 0b0111111
    assert reference_trim(votes(pattern, lp=1, low_ps=2500), SLOW_PS) is None


def test_extra_enabled_edges_give_no_trim():
    pattern = [1] * (LEAD["fast"] * 7)
    assert reference_trim(votes(pattern), SLOW_PS) == 0b0111111
    assert reference_trim(votes(pattern + [1]), SLOW_PS) is None


def test_parameter_options():
    assert residual.parameter_options({"NOISE_FAST_MV": 1, "TAU_TRIM_NS": 1e-5}) == {
        "NOISE_FAST_MV": "1.0", "TAU_TRIM_NS": "1e-05"}
    with pytest.raises(ValueError):
        residual.parameter_options({"NOISE_FAST": 0.5})
    with pytest.raises(ValueError):
        residual.parameter_options({"NOISE_FAST_MV": float("nan")})


def test_pretrim_offsets_are_fixed_and_clipped():
    first = residual.pretrim_offsets("fast", 5000, 7)
    assert np.array_equal(first, residual.pretrim_offsets("fast", 5000, 7))
    assert not np.array_equal(first[:100], residual.pretrim_offsets("lownoise", 100, 7))
    assert np.max(np.abs(first)) <= residual.TRIM_RANGE_MV
    assert 6.0 < np.std(first) < 7.4
