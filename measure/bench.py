"""Figures of the benches, read from the raw files a deck wrote.

Run as `python -m measure.bench NAME [FOLDER]` with SIGNOFF_VDD set; FOLDER
defaults to $SIGNOFF_DIR. Figures are printed as `name = value` lines.
"""

import os
import sys

import numpy as np

from . import rawfile
from .decisions import errors, extract, monotonic_runs
from .delay import decision_delays, worst_delay
from .energy import power_over_cycles
from .offset import residual, trip_point
from .valid import check_valid
from .waveform import MeasurementError, crossings, sample


class Run:
    def __init__(self, path, vdd, vdiff=None):
        self.plot = rawfile.read(path)
        if vdiff is not None:
            positive, negative = vdiff
            self.plot["v(vdiff)"] = self[positive] - self[negative]
        self.vdd = vdd
        self.time = rawfile.vector(self.plot, "time")

    def __getitem__(self, name):
        return rawfile.vector(self.plot, f"v({name})")

    def rises(self, name):
        return crossings(self.time, self[name], self.vdd / 2, "rise")

    def windows(self):
        """Spans in which the mark is high: the operating windows of the bench."""
        rises = crossings(self.time, self["mark"], 0.5, "rise")
        falls = crossings(self.time, self["mark"], 0.5, "fall")
        if rises.size == 0:
            raise MeasurementError("the operation mark never rises")
        return [(start, min([f for f in falls if f > start], default=self.time[-1]))
                for start in rises]

    def decisions(self, start, stop):
        return extract(self.time, self["clk"], self["outp"], self["valid"], self["vdiff"],
                       self.vdd / 2, start, stop)

    def ready_at(self, when):
        return bool(sample(self.time, self["ready"], when)[0] > self.vdd / 2)

    def trim(self, when):
        bits = [sample(self.time, self[f"trim{bit}"], when)[0] > self.vdd / 2 for bit in range(7)]
        code = sum(1 << bit for bit in range(6) if bits[bit])
        return int(bits[6]), code


def figures_macro(folder, vdd):
    """Errors over the operating windows.

    A window that starts with READY low counts one more error, and so does a
    later window before which READY never fell (no recalibration).
    """
    run = Run(os.path.join(folder, "bench.raw"), vdd)
    total = 0
    count = 0
    falls = crossings(run.time, run["ready"], run.vdd / 2, "fall")
    previous_stop = None
    for start, stop in run.windows():
        decisions = run.decisions(start, stop)
        total += errors(decisions) + (0 if run.ready_at(start) else 1)
        if previous_stop is not None and not np.any((falls > previous_stop) & (falls < start)):
            total += 1
        previous_stop = stop
        count += decisions.edges.size
    figures = {"errors": total, "decisions": count}
    ready = run.rises("ready")
    if ready.size:
        figures["ready_us"] = ready[0] * 1e6
    side, code = run.trim(run.windows()[0][0])
    figures.update(trim_side=side, trim_code=code)
    return figures


def with_valid(decisions):
    """Inputs and OUTP of the decisions that raised VALID; OUTP of the others is stale."""
    if not np.any(decisions.valid):
        raise MeasurementError("no decision raised VALID")
    return decisions.inputs[decisions.valid], decisions.outp[decisions.valid]


def sweep_trips(decisions):
    """Trip points of the finest up and down sweeps that cross the trip."""
    found = {}
    inputs_all, outp_all = with_valid(decisions)
    for start, stop in monotonic_runs(inputs_all):
        inputs = inputs_all[start:stop]
        direction = "up" if inputs[-1] > inputs[0] else "down"
        step = float(np.median(np.abs(np.diff(inputs))))
        try:
            trip = trip_point(inputs, outp_all[start:stop])
        except MeasurementError:
            continue
        if direction not in found or step < found[direction][1]:
            found[direction] = (trip, step)
    missing = {"up", "down"} - set(found)
    if missing:
        raise MeasurementError(f"no {' or '.join(sorted(missing))} sweep crosses the trip point")
    return found


def figures_offset(folder, vdd):
    run = Run(os.path.join(folder, "bench.raw"), vdd)
    (start, stop), = run.windows()
    if not run.ready_at(start):
        raise MeasurementError("READY is low when the input search starts")
    found = sweep_trips(run.decisions(start, stop))
    up, up_step = found["up"]
    down, down_step = found["down"]
    side, code = run.trim(start)
    return {
        "residual_mv": residual(up, down) * 1e3,
        "up_trip_mv": up * 1e3,
        "down_trip_mv": down * 1e3,
        "resolution_mv": max(up_step, down_step) * 1e3,
        "trim_side": side,
        "trim_code": code,
    }


def figures_pretrim(folder, vdd):
    run = Run(os.path.join(folder, "bench.raw"), vdd)
    (start, stop), = run.windows()
    found = sweep_trips(run.decisions(start, stop))
    return {"offset_mv": 0.5 * (found["up"][0] + found["down"][0]) * 1e3}


def figures_power(folder, vdd, cycles=40):
    run = Run(os.path.join(folder, "bench.raw"), vdd)
    (start, stop), = run.windows()
    if not run.ready_at(start):
        raise MeasurementError("READY is low when the power window starts")
    edges = run.rises("clk")
    edges = edges[edges >= start]
    current = rawfile.vector(run.plot, "i(vsupply)")
    watts = power_over_cycles(run.time, current, run.vdd, edges, cycles)
    return {"fast_uw": watts * 1e6}


def staircase_trip(folder, vdd, name="staircase.raw"):
    """Trip point from the fine staircase of the delay, valid and model decks."""
    staircase = Run(os.path.join(folder, name), vdd, vdiff=("inps", "inns"))
    return trip_point(*with_valid(staircase.decisions(STAIRCASE_START, None)))


def alternating(folder, name, vdd, trip):
    """A run of alternating decisions, its edges and the sign of each input.

    An edge less than 0.9 of a period before the end of the run is left out.
    """
    run = Run(os.path.join(folder, name), vdd, vdiff=("inps", "inns"))
    edges = run.rises("clk")
    edges = edges[edges >= ALTERNATE_START]
    if edges.size < 2:
        raise MeasurementError(f"{name} holds fewer than two alternating edges")
    period = np.median(np.diff(edges))
    edges = edges[edges + 0.9 * period < run.time[-1]]
    if edges.size < ALTERNATE_DECISIONS:
        raise MeasurementError(f"{name} holds {edges.size} alternating decisions, "
                               f"fewer than {ALTERNATE_DECISIONS}")
    overdrive = sample(run.time, run["vdiff"], edges) - trip
    if np.any(np.abs(np.abs(overdrive) - 1e-3) > 0.15e-3):
        raise MeasurementError(f"the inputs of {name} are not trip +-1 mV")
    return run, edges, overdrive > 0


def figures_delay(folder, vdd):
    """Trip point from the fine staircase, then the worst delay at trip +-1 mV."""
    trip = staircase_trip(folder, vdd)
    run, edges, _ = alternating(folder, "alternate.raw", vdd, trip)
    delays = decision_delays(run.time, run["clk"], run["outp"], run["outn"], vdd / 2, edges)
    return {"fast_ns": worst_delay(delays) * 1e9, "trip_mv": trip * 1e3, "decisions": int(edges.size)}


def figures_valid(folder, vdd):
    """VALID edges against OUTP at trip +-1 mV, with LP low and then high."""
    trip = staircase_trip(folder, vdd)
    figures = {"trip_mv": trip * 1e3}
    for prefix, name in (("", "alternate.raw"), ("lownoise_", "lownoise.raw")):
        run, edges, expected = alternating(folder, name, vdd, trip)
        counts = check_valid(run.time, run["clk"], run["xslice.op"], run["xslice.on"], run["outp"],
                             run["valid"], edges, expected, vdd / 2, 0.8 * vdd)
        figures[f"{prefix}valid"] = counts.rises
        figures[f"{prefix}stale"] = counts.stale
        figures[f"{prefix}wrong"] = counts.wrong
        if not prefix:
            figures["missing"] = counts.missing
    return figures


STAIRCASE_START = 5e-9    # the first decision after power-up is left out
ALTERNATE_START = 10e-9   # cycles 2 on alternate about the trip point
ALTERNATE_DECISIONS = 8

FIGURES = {
    "delay": figures_delay,
    "valid": figures_valid,
    "macro": figures_macro,
    "modeswitch": figures_macro,
    "offset": figures_offset,
    "trim": figures_offset,
    "pretrim": figures_pretrim,
    "power": figures_power,
}


def report(label, compute, folder=None):
    """Print the figures of one run folder; 1 when they cannot be had."""
    try:
        folder = folder if folder is not None else os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        values = compute(folder, vdd)
    except KeyError as error:
        print(f"{label}: {error} is not set", file=sys.stderr)
        return 1
    except (MeasurementError, rawfile.RawFileError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in FIGURES:
        print(f"usage: python -m measure.bench {{{','.join(FIGURES)}}} [FOLDER]", file=sys.stderr)
        return 2
    return report(f"measure.bench {argv[1]}", FIGURES[argv[1]], argv[2] if len(argv) == 3 else None)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
