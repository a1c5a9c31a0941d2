"""Decision delay from the clock pin to the latched outputs."""

import numpy as np

from .waveform import MeasurementError, crossings


def decision_delays(time, clock, outp, outn, threshold, edges=None):
    """Delay of each decision that flips the latch, one entry per clock edge.

    For every rising clock edge (or the times given in edges) the first
    crossing of OUTP or OUTN in either direction before the next edge is the
    output event. Edges that leave the latch as it was give NaN.
    """
    if edges is None:
        edges = crossings(time, clock, threshold, "rise")
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no clock edge")
    events = np.sort(np.concatenate([
        crossings(time, outp, threshold, "rise"),
        crossings(time, outp, threshold, "fall"),
        crossings(time, outn, threshold, "rise"),
        crossings(time, outn, threshold, "fall"),
    ]))
    ends = np.append(edges[1:], np.inf)
    delays = np.full(edges.size, np.nan)
    for index, (start, end) in enumerate(zip(edges, ends)):
        inside = events[(events > start) & (events < end)]
        if inside.size:
            delays[index] = inside[0] - start
    return delays


def worst_delay(delays):
    """The longest delay among decisions that flipped the latch."""
    delays = np.asarray(delays, dtype=float)
    flipped = delays[np.isfinite(delays)]
    if flipped.size == 0:
        raise MeasurementError("no decision flipped the latch")
    return float(flipped.max())
