from typing import NamedTuple

import numpy as np

from .waveform import MeasureError, as_waveform, crossings, sample_at


class Worst(NamedTuple):
    error_pct: float
    index: int
    edge: float


class Ready(NamedTuple):
    edge: float
    sample_time: float
    error_pct: float
    index: int


def settling_error_pct(time, diff, edge, final_time, delay=40e-9):
    """|v(edge + delay) - v(final_time)| / |v(final_time)| * 100."""
    if not edge + delay < final_time:
        raise MeasureError(f"final time {final_time:.6g} s is not after the sample at {edge + delay:.6g} s")
    sample, final = sample_at(time, diff, [edge + delay, final_time], "settling")
    if final == 0:
        raise MeasureError("final value is zero")
    return float(abs(sample - final) / abs(final) * 100)


def worst_settling(time, diff, edges, final_times, delay=40e-9):
    """Largest settling error over edges, each against its own final time."""
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    final_times = np.atleast_1d(np.asarray(final_times, dtype=float))
    if edges.size == 0 or edges.shape != final_times.shape:
        raise MeasureError("need one final time for each edge, at least one edge")
    errors = [settling_error_pct(time, diff, e, f, delay) for e, f in zip(edges, final_times)]
    index = int(np.argmax(errors))
    return Worst(errors[index], index, float(edges[index]))


def ready_sample(time, ready, diff, edges, steady, vdd, delay=40e-9):
    """First sample flagged ready and its error against the steady value.

    The flagged sample is the one of the first edge where ready is above vdd/2 at the sample
    time edge + delay. ready must start low.
    """
    time, ready = as_waveform(time, ready, "ready")
    if steady == 0:
        raise MeasureError("steady value is zero")
    if ready[0] > vdd / 2:
        raise MeasureError("ready is high at the start of the run")
    rise = crossings(time, ready, vdd / 2, "rising")
    if rise.size == 0:
        raise MeasureError("ready never rises")
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if edges.size == 0 or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be increasing, at least one edge")
    flagged = np.flatnonzero(sample_at(time, ready, edges + delay, "ready") > vdd / 2)
    if flagged.size == 0:
        raise MeasureError(f"ready rises at {rise[0]:.6g} s, after the last sample at {edges[-1] + delay:.6g} s")
    index = int(flagged[0])
    sample = float(sample_at(time, diff, [edges[index] + delay], "ready sample")[0])
    return Ready(float(edges[index]), float(edges[index] + delay), abs(sample - steady) / abs(steady) * 100, index)


def common_mode_error(time, positive, negative, reference, when):
    """(positive + negative) / 2 - reference at the time `when`."""
    values = [sample_at(time, wave, [when], name)[0] for wave, name in
              ((positive, "positive output"), (negative, "negative output"), (reference, "reference"))]
    return float((values[0] + values[1]) / 2 - values[2])


def slewing_time(time, diff, edge, final, delay=40e-9, fraction=0.9):
    """Time from edge until diff first reaches `fraction` of its step from v(edge) to final, within delay."""
    time, diff = as_waveform(time, diff, "slewing")
    start = float(sample_at(time, diff, [edge, edge + delay], "slewing")[0])
    if final == start:
        raise MeasureError("the step is zero")
    target = start + fraction * (final - start)
    window = (time >= edge) & (time <= edge + delay)
    reached = crossings(time[window], diff[window], target, "rising" if final > start else "falling")
    if reached.size == 0:
        raise MeasureError(f"the waveform never reaches {fraction:.0%} of its step within {delay * 1e9:.4g} ns")
    return float(reached[0] - edge)
