import os
from dataclasses import dataclass

import numpy as np

from .bench import Run, staircase_trip
from .delay import decision_delays, worst_delay
from .waveform import MeasurementError, sample

FIRST_EDGE = 5e-9            # the first decision after power-up is left out
FAST_RUNS = 4                # fast_0.raw to fast_3.raw
LOWNOISE_RUNS = 3            # lownoise_0.raw to lownoise_2.raw
SPREAD = 0.02                # allowed spread of one sign's inputs, as a share of the amplitude


@dataclass
class Alternation:
    amplitude: float         # half the input swing, V
    positive: np.ndarray     # delays of the decisions above the trip, s
    negative: np.ndarray     # delays of the decisions below it, s

    @property
    def delay(self):
        """Mean of the two signs, which cancels a small error in the centre of the swing."""
        return 0.5 * (self.positive.mean() + self.negative.mean())


def alternation(path, vdd):
    """Delays of a run that alternates about the trip; every decision must flip the latch."""
    run = Run(path, vdd, vdiff=("inps", "inns"))
    edges = run.rises("clk")
    edges = edges[edges >= FIRST_EDGE]
    inputs = sample(run.time, run["vdiff"], edges)
    above = inputs > inputs.mean()
    if above.all() or not above.any():
        raise MeasurementError(f"{path}: the input does not alternate")
    amplitude = 0.5 * (inputs[above].mean() - inputs[~above].mean())
    for side in (inputs[above], inputs[~above]):
        if np.ptp(side) > SPREAD * amplitude:
            raise MeasurementError(f"{path}: the input of one sign moves between decisions")
    delays = decision_delays(run.time, run["clk"], run["outp"], run["outn"], vdd / 2, edges)
    worst_delay(delays)
    return Alternation(amplitude, delays[above], delays[~above])


def body_difference(path, vdd):
    """BP less BN at the clock edges of a run, averaged (V)."""
    run = Run(path, vdd)
    edges = run.rises("clk")
    edges = edges[edges >= FIRST_EDGE]
    if edges.size == 0:
        raise MeasurementError(f"{path}: no clock edge")
    bodies = sample(run.time, run["xslice.xcore.bp"] - run["xslice.xcore.bn"], edges)
    return float(bodies.mean())


def figures(folder, vdd):
    """Trip points, trim gain, DAC tap and the delays of both modes against overdrive."""
    base = os.path.join(folder, "staircase.raw")
    trimmed = os.path.join(folder, "trim.raw")
    trip = staircase_trip(folder, vdd)
    trip_trimmed = staircase_trip(folder, vdd, "trim.raw")
    body = body_difference(trimmed, vdd) - body_difference(base, vdd)
    # Below a few millivolts the trip moves by a few steps of the fine staircase only, and the
    # body was never driven
    if body < 0.005:
        raise MeasurementError(f"{trimmed}: BP is only {body * 1e3:.1f} mV above its grounded level")
    tap = Run(trimmed, vdd)["xslice.xdac.vtap"]
    return {
        "trip_mv": trip * 1e3,
        "trip_trimmed_mv": trip_trimmed * 1e3,
        "body_v": body,
        "trim_gain": (trip - trip_trimmed) / body,
        "tap_v": float(tap.mean()),
        "fast": [alternation(os.path.join(folder, f"fast_{index}.raw"), vdd)
                 for index in range(FAST_RUNS)],
        "lownoise": [alternation(os.path.join(folder, f"lownoise_{index}.raw"), vdd)
                     for index in range(LOWNOISE_RUNS)],
    }
