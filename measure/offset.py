"""Input offset by input search on a staircase."""

import numpy as np

from .waveform import MeasurementError


def trip_point(inputs, decisions):
    """Input at which the decision settles to its final value on one sweep.

    The sweep is the order given. The trip lies halfway between the last input
    that still gave the first value and the first input after which the
    decision never changes again.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.size != decisions.size or inputs.size < 2:
        raise MeasurementError("need as many decisions as inputs, two or more")
    final = decisions[-1]
    if decisions[0] == final:
        raise MeasurementError("the decision never changes over the sweep")
    changed = np.nonzero(decisions != final)[0]
    last = changed[-1]
    return 0.5 * (inputs[last] + inputs[last + 1])


def residual(up_trip, down_trip):
    """Offset figure of a sweep pair: the larger magnitude of the two trips."""
    return max(abs(up_trip), abs(down_trip))
