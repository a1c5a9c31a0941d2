from pathlib import Path

import numpy as np
import pytest

from measure import rateshift
from measure.waveform import MeasurementError

from rawwriter import write

CASES = Path(__file__).parent / "cases"
PERIOD = 5e-9
VDD = 1.8
CAL_STEP = 0.1e-3
OP_STEP = 0.05e-3


# WAVEFORMS

def ramp(centre, count, step):
    """Up and down over centre +- count/2 steps, as the bench's fine ramps."""
    up = centre - count * step / 2 + np.arange(count + 1) * step
    return np.concatenate([up, up[-2::-1]])


def bench_waveforms(inputs, up_trip, down_trip, spacing, first, delay=1e-9, drop_valid=(),
                    band=None):
    """Clock, enable, outputs and test input of a comparator with the given trips.

    Decision m is made at edge first + spacing * m and reads high when its input
    lies above the trip of its ramp direction. In operation the edges ahead of
    the ramp decide on its first input. Inside band (low, high) the decisions
    alternate instead, as with memory or numerical error near the trip. The
    input moves while CLK is low, 0.3 of a period before its edge (operation)
    or half the spacing before it.
    """
    inputs = np.asarray(inputs, dtype=float)
    if spacing == 1:
        # every edge decides in operation, those ahead of the ramp too
        inputs = np.concatenate([np.full(first, inputs[0]), inputs])
        first = 0
    lead = 0.3 if spacing == 1 else spacing // 2 + 0.3
    edges = (first + spacing * np.arange(inputs.size + 1) + 0.1) * PERIOD
    time = np.arange(0.0, edges[-1] + 0.2 * PERIOD, PERIOD / 100)
    phase = (time / PERIOD - 0.1) % 1.0
    clock = np.where(phase < 0.5, VDD, 0.0)
    clock[time < 0.1 * PERIOD] = 0.0

    if spacing == 1:
        enable = np.full_like(time, VDD)
    else:
        enable = np.zeros_like(time)
        for edge in edges:
            enable[(time > edge - 0.25 * PERIOD) & (time < edge + 0.75 * PERIOD)] = VDD

    moves = edges[:-1] - lead * PERIOD
    index = np.clip(np.searchsorted(moves, time, side="right") - 1, 0, inputs.size - 1)
    test = inputs[index]

    rising = np.append(True, np.diff(inputs) >= 0)
    trips = np.where(rising, up_trip, down_trip)
    decided = inputs > trips
    if band is not None:
        inside = (inputs > band[0]) & (inputs < band[1])
        decided[inside] = np.arange(inputs.size)[inside] % 2 == 0
    outp = np.zeros_like(time)
    valid = np.zeros_like(time)
    for number, edge in enumerate(edges[:-1]):
        after = time >= edge + delay
        # a decision without VALID leaves the latch as it was
        if number not in drop_valid:
            outp[after] = VDD if decided[number] else 0.0
            valid[after & (time < edge + delay + 1e-9)] = VDD
    return {"time": time, "v(clk)": clock, "v(en)": enable, "v(outp)": outp,
            "v(valid)": valid, "v(test)": test}


def write_bench(folder, cal_trips, op_trips, cal_centre=None, op_centre=None, **options):
    # off the trips by a fraction of a step, so no trip lands on a point of its ramp
    cal_centre = np.mean(cal_trips) + 0.3 * CAL_STEP if cal_centre is None else cal_centre
    op_centre = np.mean(op_trips) + 0.3 * OP_STEP if op_centre is None else op_centre
    write(folder / "rateshift_cal.raw",
          bench_waveforms(ramp(cal_centre, 25, CAL_STEP), *cal_trips, spacing=16, first=15, **options))
    write(folder / "rateshift_op.raw",
          bench_waveforms(ramp(op_centre, 160, OP_STEP), *op_trips, spacing=1, first=2, **options))


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


# KNOWN TRIPS

# Trips sit between the points of the ramps, which start on a whole number of steps
# below the centre, so each trip is found to within half a step.
CAL_TOLERANCE = CAL_STEP / 2 * 1e3 + 1e-6
OP_TOLERANCE = OP_STEP / 2 * 1e3 + 1e-6
SHIFT_TOLERANCE = CAL_TOLERANCE + OP_TOLERANCE


@pytest.mark.parametrize("cal_trip, op_trip", [(4.013e-3, 4.337e-3), (4.337e-3, 4.013e-3),
                                               (-2.61e-3, -2.18e-3)])
def test_offsets_and_signed_shift(signoff_env, capsys, cal_trip, op_trip):
    write_bench(signoff_env, (cal_trip, cal_trip), (op_trip, op_trip),
                cal_centre=cal_trip + 0.33e-3, op_centre=op_trip - 0.77e-3)
    assert rateshift.main(["rateshift"]) == 0
    values = printed(capsys)
    assert values["cal_mv"] == pytest.approx(cal_trip * 1e3, abs=CAL_TOLERANCE)
    assert values["op_mv"] == pytest.approx(op_trip * 1e3, abs=OP_TOLERANCE)
    assert values["shift_mv"] == pytest.approx((op_trip - cal_trip) * 1e3, abs=SHIFT_TOLERANCE)
    assert np.sign(values["shift_mv"]) == np.sign(op_trip - cal_trip)


@pytest.mark.parametrize("up, down", [(1.512e-3, 1.188e-3), (1.188e-3, 1.512e-3)])
def test_each_condition_is_the_mean_of_its_up_and_down_trips(signoff_env, capsys, up, down):
    write_bench(signoff_env, (up, down), (up + 0.5e-3, down + 0.5e-3))
    assert rateshift.main(["rateshift"]) == 0
    values = printed(capsys)
    assert values["cal_up_mv"] == pytest.approx(up * 1e3, abs=CAL_TOLERANCE)
    assert values["cal_down_mv"] == pytest.approx(down * 1e3, abs=CAL_TOLERANCE)
    assert values["cal_mv"] == pytest.approx((up + down) / 2 * 1e3, abs=CAL_TOLERANCE)
    assert values["op_mv"] == pytest.approx((up + down) / 2 * 1e3 + 0.5, abs=OP_TOLERANCE)
    assert values["shift_mv"] == pytest.approx(0.5, abs=SHIFT_TOLERANCE)


def test_alternating_band_gives_its_middle(signoff_env, capsys):
    # the last decision that differs inside the band can be a step short of its edge
    band = (2.013e-3, 2.612e-3)
    write_bench(signoff_env, (2.3e-3, 2.3e-3), (2.3e-3, 2.3e-3), band=band)
    assert rateshift.main(["rateshift"]) == 0
    values = printed(capsys)
    assert values["cal_up_mv"] == pytest.approx(band[1] * 1e3, abs=3 * CAL_TOLERANCE)
    assert values["cal_down_mv"] == pytest.approx(band[0] * 1e3, abs=3 * CAL_TOLERANCE)
    assert values["op_up_mv"] == pytest.approx(band[1] * 1e3, abs=3 * OP_TOLERANCE)
    assert values["op_down_mv"] == pytest.approx(band[0] * 1e3, abs=3 * OP_TOLERANCE)
    assert values["op_mv"] == pytest.approx(sum(band) / 2 * 1e3, abs=3 * OP_TOLERANCE)


def test_only_enabled_edges_make_calibration_decisions(tmp_path):
    waveforms = bench_waveforms(ramp(0.0, 25, CAL_STEP), 0.112e-3, 0.112e-3, spacing=16, first=15)
    decisions = rateshift.enabled_decisions(
        waveforms["time"], waveforms["v(clk)"], waveforms["v(en)"], waveforms["v(outp)"],
        waveforms["v(valid)"], waveforms["v(test)"], VDD / 2)
    assert decisions.edges.size == 51
    assert np.diff(decisions.edges) == pytest.approx(16 * PERIOD, abs=0.1e-9)
    assert decisions.inputs == pytest.approx(ramp(0.0, 25, CAL_STEP))


def test_a_late_decision_is_still_read(signoff_env, capsys):
    write_bench(signoff_env, (0.513e-3, 0.513e-3), (0.513e-3, 0.513e-3), delay=4.5e-9)
    assert rateshift.main(["rateshift"]) == 0
    values = printed(capsys)
    assert values["op_mv"] == pytest.approx(0.513, abs=OP_TOLERANCE)
    assert values["shift_mv"] == pytest.approx(0.0, abs=SHIFT_TOLERANCE)


# FAILURES

def test_missing_raw_fails(signoff_env):
    write_bench(signoff_env, (1e-3, 1e-3), (1e-3, 1e-3))
    (signoff_env / "rateshift_cal.raw").unlink()
    assert rateshift.main(["rateshift"]) == 1


def test_garbled_raw_fails(signoff_env):
    write_bench(signoff_env, (1e-3, 1e-3), (1e-3, 1e-3))
    (signoff_env / "rateshift_op.raw").write_bytes((CASES / "rateshift_garbled.bin").read_bytes())
    assert rateshift.main(["rateshift"]) == 1


def test_truncated_raw_fails(signoff_env):
    write_bench(signoff_env, (1e-3, 1e-3), (1e-3, 1e-3))
    path = signoff_env / "rateshift_cal.raw"
    path.write_bytes(path.read_bytes()[:-800])
    assert rateshift.main(["rateshift"]) == 1


def test_ramp_that_misses_the_trip_fails(signoff_env):
    write_bench(signoff_env, (3e-3, 3e-3), (1e-3, 1e-3), cal_centre=1e-3)
    assert rateshift.main(["rateshift"]) == 1


def test_decision_without_valid_is_left_out(signoff_env, capsys):
    # decision 13 of the calibration ramp is the first above the trip, and its latch still
    # holds the low decision before it
    write_bench(signoff_env, (1.013e-3, 1.013e-3), (1.013e-3, 1.013e-3), drop_valid=(13,))
    assert rateshift.main(["rateshift"]) == 0
    values = printed(capsys)
    assert values["cal_missed"] == 1
    assert values["op_missed"] == 1
    # the up trip falls halfway across the gap, 0.993 to 1.193 mV
    assert values["cal_up_mv"] == pytest.approx(1.093, abs=0.01)
    assert values["cal_down_mv"] == pytest.approx(1.013, abs=CAL_TOLERANCE)


def test_many_decisions_without_valid_fail(signoff_env):
    write_bench(signoff_env, (1e-3, 1e-3), (1e-3, 1e-3), drop_valid=range(0, 51, 3))
    assert rateshift.main(["rateshift"]) == 1


def test_missing_supply_setting_fails(signoff_env, monkeypatch):
    write_bench(signoff_env, (1e-3, 1e-3), (1e-3, 1e-3))
    monkeypatch.delenv("SIGNOFF_VDD")
    assert rateshift.main(["rateshift"]) == 1


def test_too_few_enabled_edges_fail():
    time = np.linspace(0, 20 * PERIOD, 2001)
    clock = np.where(((time / PERIOD - 0.1) % 1.0) < 0.5, VDD, 0.0)
    enable = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        rateshift.enabled_decisions(time, clock, enable, enable, enable, enable, VDD / 2)
