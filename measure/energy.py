"""Energy and power from supply charge."""

import numpy as np

from .waveform import MeasurementError


def supply_energy(time, current, volts, start, stop):
    """Energy drawn from a supply between start and stop.

    current is ngspice's branch current of the voltage source, which is
    negative while the source delivers charge.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("window outside the simulated span")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    drawn = -np.interp(grid, time, current)
    charge = np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid))
    return volts * charge


def power_over_cycles(time, current, volts, edges, cycles):
    """Mean power over the last whole cycles between rising clock edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < cycles + 1:
        raise MeasurementError(f"need {cycles + 1} clock edges, found {edges.size}")
    start, stop = edges[-cycles - 1], edges[-1]
    return supply_energy(time, current, volts, start, stop) / (stop - start)
