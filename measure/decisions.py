"""Decisions of the comparator macro, one per rising clock edge."""

from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError, crossings, sample


@dataclass
class Decisions:
    edges: np.ndarray      # rising CLK pin edges, s
    inputs: np.ndarray     # differential source voltage at each edge, V
    outp: np.ndarray       # OUTP just before the next edge
    valid: np.ndarray      # VALID rose between this edge and the next


def extract(time, clock, outp, valid, vdiff, threshold, start, stop=None):
    """Decisions of the edges from start on; OUTP is read 50 ps before the next edge.

    An edge less than 0.9 of a period before the end of the run is left out.
    """
    edges = crossings(time, clock, threshold, "rise")
    edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges < stop]
    if edges.size < 2:
        raise MeasurementError("fewer than two clock edges in the window")
    period = np.median(np.diff(edges))
    # an edge too close to the end of the run starts no decision
    edges = edges[edges + 0.9 * period < time[-1]]
    ends = np.minimum(np.append(edges[1:], edges[-1] + period), time[-1])
    read = ends - 50e-12
    valid_rises = crossings(time, valid, threshold, "rise")
    seen = np.array([np.any((valid_rises > a) & (valid_rises < b)) for a, b in zip(edges, ends)])
    return Decisions(
        edges=edges,
        inputs=sample(time, vdiff, edges),
        outp=sample(time, outp, read) > threshold,
        valid=seen,
    )


def errors(decisions):
    """Decisions that disagree with the input's sign or came without VALID."""
    expected = decisions.inputs > 0
    return int(np.sum((decisions.outp != expected) | ~decisions.valid))


def monotonic_runs(inputs):
    """Index ranges (start, stop) of the runs over which the input keeps one direction and step.

    A run also ends where the step grows or shrinks more than fivefold, so a jump from the end of
    one ramp to the start of the next is never read as part of either ramp, while a step left
    wider by a few dropped decisions stays in its ramp.
    """
    diffs = np.diff(inputs)
    steps = np.sign(diffs)
    sizes = np.abs(diffs)
    runs = []
    start = 0
    for index in range(1, steps.size):
        turned = steps[index] != steps[index - 1]
        resized = not 0.2 <= sizes[index] / max(sizes[index - 1], 1e-30) <= 5
        if turned or resized:
            runs.append((start, index + 1))
            start = index
    runs.append((start, steps.size + 1))
    return [(a, b) for a, b in runs if b - a >= 3 and steps[a] != 0]
