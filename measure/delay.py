"""Decision delay from the clock pin to the latched outputs."""

import numpy as np

from .waveform import MeasurementError, crossings


def _first_crossings(time, value, threshold, starts, ends):
    events = np.sort(np.concatenate([crossings(time, value, threshold, "rise"),
                                     crossings(time, value, threshold, "fall")]))
    first = np.full(starts.size, np.nan)
    for index, (start, end) in enumerate(zip(starts, ends)):
        inside = events[(events > start) & (events < end)]
        if inside.size:
            first[index] = inside[0]
    return first


def decision_delays(time, clock, outp, outn, threshold, edges=None):
    """Delay of each decision that flips the latch, one entry per clock edge.

    For every rising clock edge (or the times given in edges) the decision is
    complete when both OUTP and OUTN have crossed the threshold before the next
    edge; the delay runs to the later of the two. Edges that leave the latch as
    it was give NaN.
    """
    if edges is None:
        edges = crossings(time, clock, threshold, "rise")
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no clock edge")
    ends = np.append(edges[1:], np.inf)
    positive = _first_crossings(time, outp, threshold, edges, ends)
    negative = _first_crossings(time, outn, threshold, edges, ends)
    both = np.isfinite(positive) & np.isfinite(negative)
    return np.where(both, np.maximum(positive, negative) - edges, np.nan)


def worst_delay(delays):
    """The longest delay; every decision must have flipped the latch."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0:
        raise MeasurementError("no decision")
    unflipped = int(np.sum(~np.isfinite(delays)))
    if unflipped:
        raise MeasurementError(f"{unflipped} of {delays.size} decisions did not flip the latch")
    return float(delays.max())
