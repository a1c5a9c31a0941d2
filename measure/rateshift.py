"""Offset of one trim code under calibration and under operating conditions.

Run as `python -m measure.rateshift [FOLDER]` with SIGNOFF_VDD set. FOLDER defaults
to $SIGNOFF_DIR and holds the raw files that benches/rateshift.sp writes.
"""

import os
import sys

import numpy as np

from . import rawfile
from .bench import report, sweep_trips
from .decisions import Decisions
from .waveform import MeasurementError, crossings, sample

CONDITIONS = {"cal": "rateshift_cal.raw", "op": "rateshift_op.raw"}
MOST_MISSED = 0.25  # share of decisions without VALID that voids a ramp


def enabled_decisions(time, clock, enable, outp, valid, test_input, threshold):
    """Decisions of the clock edges that EN lets through.

    OUTP is read 50 ps before the next enabled edge, so the last enabled edge of
    the run only closes the decision before it.
    """
    edges = crossings(time, clock, threshold, "rise")
    edges = edges[sample(time, enable, edges) > threshold]
    if edges.size < 3:
        raise MeasurementError("fewer than three enabled clock edges")
    starts, ends = edges[:-1], edges[1:]
    valid_rises = crossings(time, valid, threshold, "rise")
    seen = np.array([np.any((valid_rises > a) & (valid_rises < b)) for a, b in zip(starts, ends)])
    return Decisions(
        edges=starts,
        inputs=sample(time, test_input, starts),
        outp=sample(time, outp, ends - 50e-12) > threshold,
        valid=seen,
    )


def condition_offset(path, vdd):
    """Up and down trip points of the finest ramps in one raw file (V), and the missed decisions."""
    plot = rawfile.read(path)

    def vector(name):
        return rawfile.vector(plot, name)

    decisions = enabled_decisions(vector("time"), vector("v(clk)"), vector("v(en)"),
                                  vector("v(outp)"), vector("v(valid)"), vector("v(test)"),
                                  vdd / 2)
    # A decision without VALID is left out, as the controller repeats such a vote.
    missed = int(np.sum(~decisions.valid))
    if missed > MOST_MISSED * decisions.valid.size:
        raise MeasurementError(f"{path}: {missed} of {decisions.valid.size} decisions without VALID")
    kept = decisions.valid
    found = sweep_trips(Decisions(edges=decisions.edges[kept], inputs=decisions.inputs[kept],
                                  outp=decisions.outp[kept], valid=kept[kept]))
    return found["up"][0], found["down"][0], missed


def figures(folder, vdd):
    trips = {name: condition_offset(os.path.join(folder, raw), vdd)
             for name, raw in CONDITIONS.items()}
    result = {}
    for name, (up, down, missed) in trips.items():
        result[f"{name}_up_mv"] = up * 1e3
        result[f"{name}_down_mv"] = down * 1e3
        result[f"{name}_mv"] = 0.5 * (up + down) * 1e3
        result[f"{name}_missed"] = missed
    result["shift_mv"] = result["op_mv"] - result["cal_mv"]
    return result


def main(argv):
    if len(argv) > 2:
        print("usage: python -m measure.rateshift [FOLDER]", file=sys.stderr)
        return 2
    return report("measure.rateshift", figures, argv[1] if len(argv) == 2 else None)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
