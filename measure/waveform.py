"""Edges and samples of simulated waveforms."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform lacks what a measurement needs."""


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two points or more")
    below = value < 0
    if edge == "rise":
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    elif edge == "fall":
        index = np.nonzero(~below[:-1] & below[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    step = np.where(v1 != v0, v1 - v0, 1.0)
    return t0 - v0 * (t1 - t0) / step


def sample(time, value, at):
    """Values at the given times, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError("sample time outside the simulated span")
    return np.interp(at, time, value)

