import shutil

import numpy as np
import pytest

from measure import model_blocks
from measure.waveform import MeasurementError
from model import fit, spice
from model.fit import FitError
from model.spice import SimulationError

from rawwriter import write

KNEE_CASE = {"delay_ns": 1.80, "tau_ns": 0.33, "knee_mv": 4.0}
FITTED_MV = [0.3, 3.0, 10.0]


# DELAY LAWS

def test_knee_law_is_recovered_from_three_overdrives():
    delays = fit.fast_delay(np.array(FITTED_MV), **KNEE_CASE)
    delay, tau, knee = fit.fit_knee(FITTED_MV, delays)
    assert delay == pytest.approx(1.80, rel=1e-4)
    assert tau == pytest.approx(0.33, rel=1e-3)
    assert knee == pytest.approx(4.0, rel=1e-3)


def test_knee_law_gives_its_delay_at_one_millivolt_and_falls_with_overdrive():
    delays = fit.fast_delay(np.array([0.3, 1.0, 3.0, -3.0]), **KNEE_CASE)
    assert delays[1] == pytest.approx(1.80)
    assert delays[0] > delays[1] > delays[2]
    assert delays[3] == pytest.approx(delays[2])


def test_logarithmic_points_leave_the_knee_at_its_top():
    overdrives = np.array(FITTED_MV)
    delays = 1.1 - 0.12 * np.log(overdrives)
    delay, tau, knee = fit.fit_knee(overdrives, delays)
    assert knee > 1e3
    assert delay == pytest.approx(1.1, rel=1e-3)
    assert tau == pytest.approx(0.12, rel=1e-2)


def test_log_law_by_least_squares():
    delay, tau = fit.fit_log([1.0, 3.0, 10.0], 2.4 - 0.08 * np.log([1.0, 3.0, 10.0]))
    assert delay == pytest.approx(2.4)
    assert tau == pytest.approx(0.08)
    _, rising = fit.fit_log([1.0, 10.0], [2.0, 2.5])
    assert rising < 0


@pytest.mark.parametrize("overdrives, delays", [
    ([0.3, 3.0], [2.0, 1.5]),
    ([0.3, 3.0, 3.0], [2.0, 1.5, 1.5]),
    ([0.3, -3.0, 10.0], [2.0, 1.5, 1.4]),
    ([0.3, 3.0, 10.0], [2.0, np.nan, 1.4]),
    ([0.3, 3.0, 10.0], [2.0, 1.5]),
])
def test_knee_fit_refuses_bad_points(overdrives, delays):
    with pytest.raises(FitError):
        fit.fit_knee(overdrives, delays)


# RECORDED FIGURES

def test_settling_time_constant():
    assert fit.settling_tau(16 * np.exp(-3)) == pytest.approx(25.0)
    with pytest.raises(FitError):
        fit.settling_tau(0.0)


def test_recorded_figures_of_each_corner():
    figures = fit.recorded("ss_cold")
    assert figures["shift_mv"] == {"fast": -0.81, "lownoise": -0.33}
    assert figures["body_kick_mv"]["fast"] == pytest.approx(0.29)
    assert set(figures) == {"shift_mv", "body_kick_mv"}
    for corner in fit.CORNERS:
        fit.recorded(corner)


@pytest.mark.parametrize("text", [
    "",
    "[shift_mv]\ntt = { fast = -0.18, lownoise = -0.05 }\n",
    "[shift_mv]\ntt = { fast = -0.18, lownoise = \"low\", run = \"x\" }\n",
    "[shift_mv\ntt = 1\n",
])
def test_missing_or_garbled_record_fails(tmp_path, text):
    path = tmp_path / "measured.toml"
    path.write_text(text)
    with pytest.raises(FitError):
        fit.recorded("tt", path)
    with pytest.raises(FitError):
        fit.recorded("tt", tmp_path / "absent.toml")


# MODEL PARAMETERS

def alternation(amplitude_mv, delay_ns):
    delays = np.full(2, delay_ns * 1e-9)
    return model_blocks.Alternation(amplitude_mv * 1e-3, delays, delays)


def block_figures(fast_mv=(0.3, 1.0, 3.0, 10.0)):
    return {
        "fast": [alternation(mv, float(fit.fast_delay(mv, **KNEE_CASE))) for mv in fast_mv],
        "lownoise": [alternation(mv, 2.4 - 0.08 * np.log(mv)) for mv in (1.0, 3.0, 10.0)],
        "trim_gain": 0.17,
        "tap_v": 0.233,
    }


BLOCK_RUNS = {"settle": {"error_lsb": 0.1357}, "rate": {"delay_ns": 10.23, "hold_ns": 1.08}}


def test_parameters_from_blocks_and_records():
    values = fit.parameters(block_figures(), {"fast": 0.35, "lownoise": 0.22},
                            fit.recorded("ss_cold") | BLOCK_RUNS)
    assert values["DELAY_FAST_NS"] == pytest.approx(1.80, rel=1e-4)
    assert values["KNEE_FAST_MV"] == pytest.approx(4.0, rel=1e-3)
    assert values["TAU_LOWNOISE_NS"] == pytest.approx(0.08)
    assert values["TRIM_GAIN_LOWNOISE"] == values["TRIM_GAIN_FAST"] == 0.17
    assert values["KICK_FAST_MV"] == pytest.approx(0.17 * 0.29)
    assert values["SHIFT_FAST_MV"] + values["KICK_FAST_MV"] == pytest.approx(-0.81)
    assert values["KICK_LOWNOISE_MV"] == 0.0
    assert values["TAU_TRIM_NS"] == pytest.approx(75 / np.log(16 / 0.1357))
    assert values["RATE_DELAY_NS"] == pytest.approx(10.23)


def test_parameters_need_the_compared_run():
    with pytest.raises(FitError):
        fit.parameters(block_figures((0.3, 3.0, 10.0)), {"fast": 0.35, "lownoise": 0.22},
                       fit.recorded("tt") | BLOCK_RUNS)


def test_figures_of_a_tool():
    text = "delay_tb.sv:73: $finish called\npositive_ns = 1.5\nmissed = 0\n"
    assert fit.read_figures(text, "bench") == {"positive_ns": 1.5, "missed": 0.0}
    for bad in ("nothing here\n", "delay_ns = fast\n", "delay_ns = nan\n"):
        with pytest.raises(FitError):
            fit.read_figures(bad, "bench")


def test_model_delay_follows_the_fitted_law(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    values = {"DELAY_FAST_NS": 1.5, "TAU_FAST_NS": 0.2, "KNEE_FAST_MV": 5.0}
    assert fit.model_delay(values, tmp_path) == pytest.approx(1.5, abs=2e-3)
    law = float(fit.fast_delay(0.3, 1.5, 0.2, 5.0))
    assert fit.model_delay(values, tmp_path, 0.3) == pytest.approx(law, abs=2e-3)


# MEASUREMENT

def alternating_raw(path, delays, amplitude=1e-3, centre=0.35e-3, period=5e-9, vdd=1.8):
    """Clock, latched outputs and inputs of a run alternating about centre, one delay an edge."""
    count = len(delays) + 1
    time = np.linspace(0, count * period, count * 1000 + 1)
    cycle = np.floor(time / period).astype(int)
    phase = time - cycle * period
    clock = np.where((phase > 0.5e-9) & (phase < 3e-9), vdd, 0.0)
    sign = np.where(np.floor(time / period + 0.25) % 2 == 1, 1.0, -1.0)
    state = np.zeros_like(time)
    level = 0.0
    for index, delay in enumerate(delays, start=1):
        level = vdd - level
        state[time >= index * period + 0.5e-9 + delay] = level
    write(path, {"time": time, "v(clk)": clock, "v(outp)": state, "v(outn)": vdd - state,
                 "v(inps)": 0.9 + centre + amplitude * sign, "v(inns)": np.full_like(time, 0.9)})


def test_alternation_delays_and_amplitude(tmp_path):
    alternating_raw(tmp_path / "run.raw", [1.2e-9, 1.0e-9, 1.2e-9, 1.0e-9], amplitude=0.3e-3)
    run = model_blocks.alternation(tmp_path / "run.raw", 1.8)
    assert run.amplitude == pytest.approx(0.3e-3, rel=1e-6)
    # odd cycles sit above the centre
    assert run.positive == pytest.approx([1.2e-9, 1.2e-9], abs=5e-12)
    assert run.negative == pytest.approx([1.0e-9, 1.0e-9], abs=5e-12)
    assert run.delay == pytest.approx(1.1e-9, abs=5e-12)


def test_alternation_without_a_flip_fails(tmp_path):
    alternating_raw(tmp_path / "run.raw", [1.2e-9, 1.0e-9, 1.2e-9, 10e-9])
    with pytest.raises(MeasurementError):
        model_blocks.alternation(tmp_path / "run.raw", 1.8)


def test_alternation_needs_both_signs(tmp_path):
    alternating_raw(tmp_path / "run.raw", [1.2e-9, 1.0e-9], amplitude=0.0)
    with pytest.raises(MeasurementError):
        model_blocks.alternation(tmp_path / "run.raw", 1.8)


def staircase_raw(path, trip, body_p, body_n=0.004, start=-1e-3, step=0.1e-3, count=24,
                  period=5e-9, vdd=1.8):
    """A rising staircase about trip with a decision and VALID every cycle, and both bodies."""
    time = np.linspace(0, count * period, count * 200 + 1)
    cycle = np.floor(time / period).astype(int)
    phase = time - cycle * period
    clock = np.where((phase > 0.5e-9) & (phase < 3e-9), vdd, 0.0)
    inputs = start + step * np.floor(time / period + 0.25)
    held = start + step * cycle
    outp = np.where(phase > 1.5e-9, held > trip, (held - step) > trip) * vdd
    valid = np.where((phase > 1.6e-9) & (phase < 3e-9), vdd, 0.0)
    vectors = {"time": time, "v(clk)": clock, "v(outp)": outp, "v(outn)": vdd - outp,
               "v(valid)": valid, "v(inps)": 0.9 + inputs, "v(inns)": np.full_like(time, 0.9),
               "v(xslice.xcore.bp)": np.full_like(time, body_p),
               "v(xslice.xcore.bn)": np.full_like(time, body_n),
               "v(xslice.xdac.vtap)": np.full_like(time, 0.25)}
    write(path, vectors)


def test_trim_gain_from_the_trip_shift_over_the_body_step(tmp_path):
    staircase_raw(tmp_path / "staircase.raw", 0.35e-3, body_p=0.004)
    staircase_raw(tmp_path / "trim.raw", -19.65e-3, body_p=0.129, start=-21e-3)
    for index, amplitude in enumerate((0.3e-3, 1e-3, 3e-3, 10e-3)):
        alternating_raw(tmp_path / f"fast_{index}.raw", [1.2e-9, 1.0e-9] * 2, amplitude)
    for index, amplitude in enumerate((1e-3, 3e-3, 10e-3)):
        alternating_raw(tmp_path / f"lownoise_{index}.raw", [1.9e-9, 1.8e-9], amplitude)
    figures = model_blocks.figures(tmp_path, 1.8)
    assert figures["trip_mv"] == pytest.approx(0.35, abs=0.051)
    assert figures["trip_trimmed_mv"] == pytest.approx(-19.65, abs=0.051)
    assert figures["body_v"] == pytest.approx(0.125)
    assert figures["trim_gain"] == pytest.approx(0.16, rel=0.01)
    assert figures["tap_v"] == pytest.approx(0.25)
    assert [run.amplitude for run in figures["fast"]] == pytest.approx([0.3e-3, 1e-3, 3e-3, 10e-3])


def test_trim_gain_needs_the_body_raised(tmp_path):
    staircase_raw(tmp_path / "staircase.raw", 0.35e-3, body_p=0.004)
    staircase_raw(tmp_path / "trim.raw", 0.35e-3, body_p=0.004)
    with pytest.raises(MeasurementError):
        model_blocks.figures(tmp_path, 1.8)


# DECKS

def test_compose_takes_supplied_cells_and_keeps_levels(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.include $ROOT/circuits/comparator.spice\n"
                    ".include $ROOT/circuits/piatrim_core.spice\nR1 A 0 1k\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator A B\n.ends\n")
    lines = spice.compose(deck, "/h/header.spice", netlist).splitlines()
    assert lines[:3] == ["bench title", ".include /h/header.spice", f".include {netlist}"]
    assert not any("comparator.spice" in line for line in lines)
    assert f".include {spice.ROOT}/circuits/piatrim_core.spice" in lines
    netlist.write_text("* nothing\n")
    with pytest.raises(SimulationError):
        spice.compose(deck, "/h/header.spice", netlist)
    deck.write_text("")
    with pytest.raises(SimulationError):
        spice.compose(deck, "/h/header.spice", tmp_path / "cells.spice")


def test_failed_deck_raises(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "bench.sp"
    deck.write_text("failing deck\nR1 A 0 1k\nV1 A 0 1\n.control\nop\nquit 1\n.endc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt unused A\nR1 A 0 1k\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(SimulationError):
        spice.run(deck, header, netlist, tmp_path, "run")


# BENCH

def test_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main() == 1


def test_bench_fails_on_a_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert fit.main() == 1
    monkeypatch.setenv("SIGNOFF_CORNER", "nowhere")
    assert fit.main() == 1
