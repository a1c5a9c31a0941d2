"""VALID against the latched decision, one window per rising clock edge."""

from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError, crossings, sample


@dataclass
class ValidCounts:
    rises: int      # VALID rising edges
    stale: int      # rose before OUTP showed the comparator's decision, or with none taken
    missing: int    # windows without a VALID edge
    wrong: int      # rose with OUTP against the sign of the input


def check_valid(time, clock, op, on, outp, valid, edges, expected, threshold, full):
    """Count VALID faults over the decision windows that start at the given edges.

    A window runs to the next edge, the last one for the median period or to the end of
    the run. The comparator's
    decision is read from OP and ON 0.1 ns before the clock falls; it is taken when either
    stands above full. expected holds the sign of each window's input (True positive).
    """
    edges = np.asarray(edges, dtype=float)
    expected = np.asarray(expected, dtype=bool)
    if edges.size < 2 or expected.size != edges.size:
        raise MeasurementError("need two edges or more and one expected sign an edge")
    period = float(np.median(np.diff(edges)))
    ends = np.minimum(np.append(edges[1:], edges[-1] + period), time[-1])
    falls = crossings(time, clock, threshold, "fall")
    rises = crossings(time, valid, threshold, "rise")
    counts = ValidCounts(0, 0, 0, 0)
    for start, end, sign in zip(edges, ends, expected):
        fall = falls[(falls > start) & (falls < end)]
        if fall.size == 0:
            raise MeasurementError(f"no falling clock edge after the edge at {start:.4g} s")
        read = fall[0] - 0.1e-9
        high_p, high_n = sample(time, op, read)[0], sample(time, on, read)[0]
        taken = max(high_p, high_n) > full
        positive = high_p > high_n
        inside = rises[(rises > start) & (rises < end)]
        if inside.size == 0:
            counts.missing += 1
            continue
        shown = sample(time, outp, inside) > threshold
        counts.rises += inside.size
        counts.stale += int(np.sum(~taken | (shown != positive)))
        counts.wrong += int(np.sum(shown != sign))
    return counts
