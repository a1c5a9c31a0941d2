import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import bench, rawfile
from measure.decisions import Decisions, errors, extract, monotonic_runs
from measure.delay import decision_delays, worst_delay
from measure.energy import power_over_cycles, supply_energy
from measure.offset import residual, trip_point
from measure.waveform import MeasurementError, crossings

from rawwriter import write

CASES = Path(__file__).parent / "cases"


# RAW FILES

@pytest.fixture(scope="module")
def ramp_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("ramp")
    shutil.copy(CASES / "ramp.sp", folder)
    subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "ramp.raw"


def test_reads_ngspice_waveforms(ramp_raw):
    plot = rawfile.read(ramp_raw)
    time = plot["time"]
    assert np.interp(2.5e-9, time, plot["v(ramp)"]) == pytest.approx(0.25, abs=1e-6)
    assert np.interp(6e-9, time, plot["v(step)"]) == pytest.approx(2.0, abs=1e-9)
    # 1 kOhm load at 0.5 V: the source delivers 0.5 mA, which ngspice reports as negative
    assert np.interp(5e-9, time, plot["i(vramp)"]) == pytest.approx(-0.5e-3, rel=1e-6)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")


def test_truncated_raw_fails(ramp_raw, tmp_path):
    blob = ramp_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_garbled_raw_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: two\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\nBinary:\n" + bytes(48))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(garbled)
    text = tmp_path / "text.raw"
    text.write_text("this is not a raw file\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(text)


def test_missing_vector_fails(ramp_raw):
    with pytest.raises(rawfile.RawFileError):
        rawfile.vector(rawfile.read(ramp_raw), "v(nowhere)")


# EDGES

def test_crossings_tell_rise_from_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, value, 1.0, "rise") == pytest.approx([0.5])
    assert crossings(time, value, 1.0, "fall") == pytest.approx([2.5])


# DELAY

def clocked_outputs(delays, period=5e-9, vdd=1.8, edge=50e-12):
    """A clock and latched outputs that flip with the given delays after each edge."""
    time = [0.0]
    clock = [0.0]
    for index in range(len(delays) + 1):
        start = index * period
        time += [start + 1e-12, start + edge, start + period / 2, start + period / 2 + edge]
        clock += [0.0, vdd, vdd, 0.0]
    time = np.array(time)
    clock = np.array(clock)
    fine = np.linspace(0, (len(delays) + 1) * period, 20001)
    state = np.zeros_like(fine)
    level = 0.0
    for index, delay in enumerate(delays):
        level = vdd - level
        state[fine >= index * period + delay] = level
    outp = state
    outn = vdd - state
    return fine, np.interp(fine, time, clock), outp, outn


def test_delay_from_the_clock_midpoint():
    time, clock, outp, outn = clocked_outputs([1.2e-9, 0.6e-9])
    delays = decision_delays(time, clock, outp, outn, 0.9)
    clock_mid = 25e-12
    assert delays[0] == pytest.approx(1.2e-9 - clock_mid, abs=3e-12)
    assert delays[1] == pytest.approx(0.6e-9 - clock_mid, abs=3e-12)


@pytest.mark.parametrize("order", [[0.7e-9, 1.4e-9], [1.4e-9, 0.7e-9]])
def test_worst_delay_in_either_order(order):
    time, clock, outp, outn = clocked_outputs(order)
    edges = crossings(time, clock, 0.9, "rise")[:2]
    worst = worst_delay(decision_delays(time, clock, outp, outn, 0.9, edges))
    assert worst == pytest.approx(1.4e-9 - 25e-12, abs=3e-12)


def test_delay_runs_to_the_later_output():
    time, clock, outp, outn = clocked_outputs([0.8e-9])
    shifted = np.interp(time - 0.3e-9, time, outn)
    delays = decision_delays(time, clock, outp, shifted, 0.9)
    assert delays[0] == pytest.approx(1.1e-9 - 25e-12, abs=3e-12)
    delays = decision_delays(time, clock, np.interp(time - 0.3e-9, time, outp), outn, 0.9)
    assert delays[0] == pytest.approx(1.1e-9 - 25e-12, abs=3e-12)


def test_delay_without_a_flip_fails():
    time = np.linspace(0, 10e-9, 1001)
    clock = np.where((time % 5e-9) < 2.5e-9, 1.8, 0.0)
    flat = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        worst_delay(decision_delays(time, clock, flat, flat + 1.8, 0.9))


# OFFSET

def test_trip_point_up_and_down():
    inputs = np.arange(-10, 11) * 1e-4
    up = inputs > 3.5e-4
    assert trip_point(inputs, up) == pytest.approx(3.5e-4)
    down = inputs[::-1]
    assert trip_point(down, down > -2.5e-4) == pytest.approx(-2.5e-4)


def test_trip_point_sign_follows_the_input():
    inputs = np.arange(-10, 11) * 1e-4
    assert trip_point(inputs, inputs > -6.5e-4) == pytest.approx(-6.5e-4)


def test_trip_point_without_crossing_fails():
    inputs = np.arange(5) * 1e-4
    with pytest.raises(MeasurementError):
        trip_point(inputs, np.ones(5, dtype=bool))


@pytest.mark.parametrize("pair", [(0.4e-3, -1.1e-3), (-1.1e-3, 0.4e-3)])
def test_residual_takes_the_larger_trip(pair):
    assert residual(*pair) == pytest.approx(1.1e-3)


# ENERGY

def test_energy_of_a_constant_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, -10e-6)
    assert supply_energy(time, current, 1.8, 10e-9, 60e-9) == pytest.approx(1.8 * 10e-6 * 50e-9)


def test_power_over_whole_cycles():
    period = 5e-9
    time = np.linspace(0, 20 * period, 20001)
    # a charge of 100 fC drawn in a short pulse after every edge, 10 uA between
    current = -np.where((time % period) < 0.1e-9, 1e-3, 0.0) - 10e-6
    edges = np.arange(20) * period
    watts = power_over_cycles(time, current, 1.8, edges, 10)
    assert watts == pytest.approx(1.8 * (100e-15 / period + 10e-6), rel=0.02)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        supply_energy(time, np.zeros_like(time), 1.8, 5e-9, 20e-9)


# DECISIONS OF THE MACRO BENCHES

def macro_waveforms(trip, inputs, period=5e-9, vdd=1.8, drop_valid=(), stale=()):
    """A latched comparator with the given trip point, fed one input per cycle.

    Each input is applied 0.3 of a period before its rising edge, while the
    clock is low, as the benches do. Cycles in stale raise no VALID and leave
    OUTP as it was.
    """
    inputs = np.asarray(inputs)
    count = inputs.size
    time = np.linspace(0, count * period, count * 400 + 1)
    cycle = np.floor(time / period).astype(int)
    phase = time - cycle * period
    clock = np.where(phase < period / 2, vdd, 0.0)
    clock[0] = 0.0
    applied = np.clip(np.floor(time / period + 0.3).astype(int), 0, count - 1)
    vdiff = inputs[applied]
    latched = inputs > trip
    for held in sorted(stale):
        latched[held] = latched[held - 1]
    current = np.where(latched[np.clip(cycle, 0, count - 1)], vdd, 0.0)
    previous = np.where(latched[np.clip(cycle - 1, 0, count - 1)], vdd, 0.0)
    decided = phase > 1e-9
    outp = np.where(decided, current, previous)
    valid = np.where(decided & (phase < period / 2), vdd, 0.0)
    for dropped in tuple(drop_valid) + tuple(stale):
        valid[cycle == dropped] = 0.0
    return time, clock, outp, vdd - outp, valid, vdiff


def test_decision_errors_count_sign_and_valid():
    inputs = np.array([2e-3, -2e-3] * 5)
    time, clock, outp, outn, valid, vdiff = macro_waveforms(0.0, inputs, drop_valid=(3,))
    decisions = extract(time, clock, outp, valid, vdiff, 0.9, 0.0)
    assert decisions.edges.size == 10
    assert errors(decisions) == 1
    time, clock, outp, outn, valid, vdiff = macro_waveforms(2.5e-3, inputs)
    assert errors(extract(time, clock, outp, valid, vdiff, 0.9, 0.0)) == 5


def test_monotonic_runs_split_at_turns():
    inputs = np.array([0, 1, 2, 3, 2, 1, 0, 1, 2])
    assert monotonic_runs(inputs) == [(0, 4), (3, 7), (6, 9)]


FINE_UP = 44     # first cycle of the fine up sweep of offset_bench_raw
FINE_DOWN = 84   # first cycle of its fine down sweep


def offset_bench_raw(path, trip, vdd=1.8, period=5e-9, stale=(), valid=True):
    coarse = np.arange(-9.5, 10, 1.0) * 1e-3
    fine = np.arange(-1.95, 2.0, 0.1) * 1e-3
    inputs = np.concatenate([[-10e-3] * 4, coarse, coarse[::-1], fine, fine[::-1]])
    time, clock, outp, outn, valid_rises, vdiff = macro_waveforms(trip, inputs, period, vdd, stale=stale)
    valid = valid_rises if valid else np.zeros_like(time)
    mark = np.where(time > 3.5 * period, 1.0, 0.0)
    ready = np.full_like(time, vdd)
    vectors = {"time": time, "v(clk)": clock, "v(outp)": outp, "v(outn)": outn,
               "v(valid)": valid, "v(vdiff)": vdiff, "v(mark)": mark, "v(ready)": ready}
    for bit in range(7):
        vectors[f"v(trim{bit})"] = np.full_like(time, vdd if bit in (6, 0, 2) else 0.0)
    write(path, vectors)


@pytest.mark.parametrize("trip", [0.42e-3, -1.33e-3])
def test_offset_figures_from_a_known_trip(tmp_path, monkeypatch, capsys, trip):
    offset_bench_raw(tmp_path / "bench.raw", trip)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "offset"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["up_trip_mv"]) == pytest.approx(trip * 1e3, abs=0.051)
    assert float(printed["down_trip_mv"]) == pytest.approx(trip * 1e3, abs=0.051)
    assert float(printed["residual_mv"]) == pytest.approx(abs(trip) * 1e3, abs=0.051)
    assert float(printed["resolution_mv"]) == pytest.approx(0.1)
    assert printed["trim_side"] == "1" and printed["trim_code"] == "5"


def test_offset_beyond_the_fine_sweep_uses_the_coarse_one(tmp_path, monkeypatch, capsys):
    offset_bench_raw(tmp_path / "bench.raw", 4.2e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "offset"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["residual_mv"]) == pytest.approx(4.2, abs=0.51)
    assert float(printed["resolution_mv"]) == pytest.approx(1.0)


def test_bench_fails_on_missing_and_garbled_raw(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "offset"]) == 1
    (tmp_path / "bench.raw").write_bytes(b"Title: x\nBinary:\n\x00\x01")
    assert bench.main(["bench", "macro"]) == 1


def test_bench_fails_without_supply_setting(tmp_path, monkeypatch):
    offset_bench_raw(tmp_path / "bench.raw", 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bench.main(["bench", "offset"]) == 1


# DELAY BENCH

def delay_bench_raws(folder, trip, delay, vdd=1.8, period=5e-9, stuck_cycle=None):
    """Staircase and alternating runs of a comparator with a known trip point and delay.

    In the alternating run the latch keeps its state through stuck_cycle.
    """
    staircase = trip - 1.5e-3 + np.arange(30) * 0.1e-3
    alternate = trip + np.array([1e-3, -1e-3] * 5)
    for name, inputs in (("staircase.raw", staircase), ("alternate.raw", alternate)):
        time, clock, outp, outn, valid, vdiff = macro_waveforms(trip, inputs, period, vdd)
        cycle = np.floor(time / period).astype(int)
        phase = time - cycle * period
        count = inputs.size
        latched = inputs > trip
        if name == "alternate.raw" and stuck_cycle is not None:
            latched[stuck_cycle] = latched[stuck_cycle - 1]
        now = np.where(latched[np.clip(cycle, 0, count - 1)], vdd, 0.0)
        before = np.where(latched[np.clip(cycle - 1, 0, count - 1)], vdd, 0.0)
        outp = np.where(phase > delay, now, before)
        write(folder / name, {"time": time, "v(clk)": clock, "v(outp)": outp, "v(outn)": vdd - outp,
                              "v(valid)": valid, "v(inps)": 0.9 + vdiff, "v(inns)": np.full_like(time, 0.9)})


@pytest.mark.parametrize("trip", [0.35e-3, -0.62e-3])
def test_delay_bench_figures(tmp_path, monkeypatch, capsys, trip):
    delay_bench_raws(tmp_path, trip, 1.3e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "delay"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["trip_mv"]) == pytest.approx(trip * 1e3, abs=0.051)
    # both steps fall between samples 12.5 ps apart, so the clock crosses half a sample early
    # and the outputs half a sample late
    assert float(printed["fast_ns"]) == pytest.approx(1.3 + 0.0125, abs=0.002)


def test_delay_bench_fails_without_its_staircase(tmp_path, monkeypatch):
    delay_bench_raws(tmp_path, 0.0, 1.3e-9)
    (tmp_path / "staircase.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "delay"]) == 1


# MACRO BENCHES

def macro_bench_raw(path, ready_falls, vdd=1.8, period=5e-9):
    inputs = np.array([2e-3, -2e-3] * 10)
    time, clock, outp, outn, valid, vdiff = macro_waveforms(0.0, inputs, period, vdd)
    mark = np.where(((time > 1.5 * period) & (time < 8.5 * period)) | (time > 11.5 * period), 1.0, 0.0)
    ready = np.full_like(time, vdd)
    if ready_falls:
        ready[(time > 9 * period) & (time < 10 * period)] = 0.0
    vectors = {"time": time, "v(clk)": clock, "v(outp)": outp, "v(outn)": outn, "v(valid)": valid,
               "v(vdiff)": vdiff, "v(mark)": mark, "v(ready)": ready}
    for bit in range(7):
        vectors[f"v(trim{bit})"] = np.zeros_like(time)
    write(path, vectors)


@pytest.mark.parametrize("ready_falls, expected", [(True, 0), (False, 1)])
def test_a_second_window_needs_a_recalibration(tmp_path, monkeypatch, capsys, ready_falls, expected):
    macro_bench_raw(tmp_path / "bench.raw", ready_falls)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "modeswitch"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["errors"]) == expected
    assert int(printed["decisions"]) == 15


# ALTERNATING DECISIONS

@pytest.mark.parametrize("delays", [[0.9e-9, np.nan], [np.nan, 0.9e-9]])
def test_worst_delay_fails_on_a_decision_that_did_not_flip(delays):
    with pytest.raises(MeasurementError):
        worst_delay(delays)


def test_delay_bench_fails_when_one_edge_does_not_flip(tmp_path, monkeypatch):
    delay_bench_raws(tmp_path, 0.2e-3, 1.3e-9, stuck_cycle=5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "delay"]) == 1


def comparator_waveforms(trip, inputs, period=5e-9, vdd=1.8, missing=(), early=(), inverted=False):
    """OP, ON, OUTP and VALID of a comparator with a known trip, one input a cycle.

    OP or ON rises 0.8 ns after each edge, OUTP follows at 1.0 ns and VALID at 1.2 ns; all
    three comparator nodes reset with the clock. Cycles in missing raise no VALID, cycles in
    early raise it at 0.9 ns, before OUTP changes, and inverted swaps the decision.
    """
    inputs = np.asarray(inputs)
    count = inputs.size
    index = np.arange(count * 400 + 1)
    time = index * period / 400
    cycle = np.clip(index // 400, 0, count - 1)
    phase = (index % 400) * period / 400
    # the clock rises one sample into each cycle, so every edge lies inside its own cycle
    clock = np.where((index % 400 >= 1) & (index % 400 <= 200), vdd, 0.0)
    applied = np.clip((index + 120) // 400, 0, count - 1)
    positive = (inputs > trip) != inverted
    now = positive[cycle]
    before = positive[np.clip(cycle - 1, 0, count - 1)]
    evaluating = phase < period / 2
    op = np.where(evaluating & (phase > 0.8e-9) & now, vdd, 0.0)
    on = np.where(evaluating & (phase > 0.8e-9) & ~now, vdd, 0.0)
    outp = np.where(np.where(phase > 1.0e-9, now, before), vdd, 0.0)
    rise = np.where(np.isin(cycle, early), 0.9e-9, 1.2e-9)
    valid = np.where(evaluating & (phase > rise) & ~np.isin(cycle, missing), vdd, 0.0)
    return {"time": time, "v(clk)": clock, "v(outp)": outp, "v(outn)": vdd - outp, "v(valid)": valid,
            "v(xslice.op)": op, "v(xslice.on)": on,
            "v(inps)": 0.9 + inputs[applied], "v(inns)": np.full_like(time, 0.9)}


def valid_bench_raws(folder, trip, **faults):
    """Staircase and both alternating runs of the valid deck; faults apply to the fast run."""
    staircase = trip - 1.5e-3 + np.arange(30) * 0.1e-3
    alternate = trip + np.array([1e-3, -1e-3] * 9)
    write(folder / "staircase.raw", comparator_waveforms(trip, staircase))
    write(folder / "alternate.raw", comparator_waveforms(trip, alternate, **faults))
    write(folder / "lownoise.raw", comparator_waveforms(trip, alternate))


def valid_figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "valid"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("trip", [0.25e-3, -0.47e-3])
def test_valid_bench_on_a_sound_latch(tmp_path, monkeypatch, capsys, trip):
    valid_bench_raws(tmp_path, trip)
    printed = valid_figures(tmp_path, monkeypatch, capsys)
    assert printed["trip_mv"] == pytest.approx(trip * 1e3, abs=0.051)
    assert printed["valid"] == 16 and printed["lownoise_valid"] == 16
    assert printed["stale"] == printed["missing"] == printed["wrong"] == 0
    assert printed["lownoise_stale"] == printed["lownoise_wrong"] == 0


def test_valid_bench_counts_missing_edges(tmp_path, monkeypatch, capsys):
    valid_bench_raws(tmp_path, 0.1e-3, missing=(4, 9, 10))
    printed = valid_figures(tmp_path, monkeypatch, capsys)
    assert printed["missing"] == 3 and printed["valid"] == 13
    assert printed["stale"] == printed["wrong"] == 0


def test_valid_bench_on_a_stuck_valid(tmp_path, monkeypatch, capsys):
    valid_bench_raws(tmp_path, 0.1e-3, missing=range(2, 18))
    printed = valid_figures(tmp_path, monkeypatch, capsys)
    assert printed["missing"] == 16 and printed["valid"] == 0


def test_valid_bench_counts_early_edges_as_stale(tmp_path, monkeypatch, capsys):
    valid_bench_raws(tmp_path, 0.1e-3, early=(6, 7))
    printed = valid_figures(tmp_path, monkeypatch, capsys)
    assert printed["stale"] == 2 and printed["wrong"] == 2
    assert printed["missing"] == 0


def test_valid_bench_counts_wrong_decisions(tmp_path, monkeypatch, capsys):
    # an inverted comparator agrees with its own latch, so only the input's sign shows it
    valid_bench_raws(tmp_path, 0.1e-3, inverted=True)
    (tmp_path / "staircase.raw").unlink()
    write(tmp_path / "staircase.raw", comparator_waveforms(0.1e-3, 0.1e-3 - 1.5e-3 + np.arange(30) * 0.1e-3))
    printed = valid_figures(tmp_path, monkeypatch, capsys)
    assert printed["wrong"] == 16
    assert printed["stale"] == printed["missing"] == 0


def test_valid_bench_fails_on_missing_and_garbled_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    valid_bench_raws(tmp_path, 0.1e-3)
    (tmp_path / "lownoise.raw").unlink()
    assert bench.main(["bench", "valid"]) == 1
    shutil.copy(CASES / "raw_garbled.bin", tmp_path / "lownoise.raw")
    assert bench.main(["bench", "valid"]) == 1


def test_valid_bench_fails_on_a_short_run(tmp_path, monkeypatch):
    valid_bench_raws(tmp_path, 0.1e-3)
    vectors = comparator_waveforms(0.1e-3, 0.1e-3 + np.array([1e-3, -1e-3] * 3))
    write(tmp_path / "alternate.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "valid"]) == 1


# DECISIONS WITHOUT VALID

def test_offset_ignores_decisions_without_valid(tmp_path, monkeypatch, capsys):
    # the first fine decisions above the trip raise no VALID and OUTP still holds the
    # previous one, which would move both trips by 0.1 mV
    trip = 0.42e-3
    offset_bench_raw(tmp_path / "bench.raw", trip, stale=(FINE_UP + 24, FINE_DOWN + 16))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "offset"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["up_trip_mv"]) == pytest.approx(0.45, abs=0.001)
    assert float(printed["down_trip_mv"]) == pytest.approx(0.35, abs=0.001)


def test_offset_fails_when_no_decision_raises_valid(tmp_path, monkeypatch):
    offset_bench_raw(tmp_path / "bench.raw", 0.42e-3, valid=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "offset"]) == 1


# PRE-TRIM OFFSET

def pretrim_bench_raw(path, trip, center, vdd=1.8, period=5e-9, stale=()):
    """The fine ramp of the pretrim deck, up and down over +-10 mV about center."""
    up = center + np.arange(-10.0, 10.5, 1.0) * 1e-3
    inputs = np.concatenate([[center - 10e-3] * 4, up, up[::-1][1:]])
    time, clock, outp, outn, valid, vdiff = macro_waveforms(trip, inputs, period, vdd, stale=stale)
    mark = np.where(time > 3.5 * period, 1.0, 0.0)
    write(path, {"time": time, "v(clk)": clock, "v(outp)": outp, "v(outn)": outn,
                 "v(valid)": valid, "v(vdiff)": vdiff, "v(mark)": mark})


@pytest.mark.parametrize("trip, center", [(23.7e-3, 24.5e-3), (-31.2e-3, -32.0e-3)])
def test_pretrim_offset_far_from_zero(tmp_path, monkeypatch, capsys, trip, center):
    pretrim_bench_raw(tmp_path / "bench.raw", trip, center)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "pretrim"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(trip * 1e3, abs=0.51)


def test_pretrim_ignores_decisions_without_valid(tmp_path, monkeypatch, capsys):
    # trip 1.1 mV on a ramp about 0: the first decision above it (2 mV, cycle 16) keeps
    # OUTP low without VALID. Left out, the up trip reads 2 mV and the down trip 1.5 mV;
    # taken, the up trip would read 2.5 mV.
    pretrim_bench_raw(tmp_path / "bench.raw", 1.1e-3, 0.0, stale=(16,))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "pretrim"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(1.75, abs=0.01)


def test_pretrim_fails_when_the_ramp_misses_the_trip(tmp_path, monkeypatch):
    pretrim_bench_raw(tmp_path / "bench.raw", 12e-3, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["bench", "pretrim"]) == 1
    shutil.copy(CASES / "raw_garbled.bin", tmp_path / "bench.raw")
    assert bench.main(["bench", "pretrim"]) == 1


def test_monotonic_runs_split_at_a_jump_between_ramps():
    coarse_down = np.arange(9.0, -11.0, -1.0)
    fine_up = np.arange(-2.0, 2.05, 0.1)
    inputs = np.concatenate([coarse_down, fine_up])
    runs = monotonic_runs(inputs)
    assert [(inputs[a], inputs[b - 1]) for a, b in runs] == [
        (9.0, -10.0), (-2.0, pytest.approx(2.0))]


def test_trip_outside_the_fine_ramp_comes_from_the_coarse_ramps():
    # every fine decision is high, so the fine ramp never crosses the trip at -2.5
    coarse_up = np.arange(-10.0, 11.0, 1.0)
    coarse_down = np.arange(9.0, -11.0, -1.0)
    fine_up = np.arange(-2.0, 2.05, 0.1)
    fine_down = np.arange(1.9, -2.05, -0.1)
    inputs = np.concatenate([coarse_up, coarse_down, fine_up, fine_down]) * 1e-3
    decisions = Decisions(edges=np.arange(inputs.size) * 5e-9, inputs=inputs,
                          outp=inputs > -2.5e-3, valid=np.ones(inputs.size, dtype=bool))
    found = bench.sweep_trips(decisions)
    assert found["up"][0] == pytest.approx(-2.5e-3)
    assert found["down"][0] == pytest.approx(-2.5e-3)
