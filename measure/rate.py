from typing import NamedTuple

import numpy as np

from .waveform import MeasureError, crossings, sample_at

# RATE MODES
RATES_MSPS = (2.5, 5.0, 10.0, 20.0)
READ_FRACTION = 0.4
TOLERANCE = 0.01


def mode_period(edges):
    """The clock period of the rate mode whose period the falling edges show, within 1 %."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} falling clock edges, at least three are needed for the period")
    spacing = np.diff(edges)
    if np.any(spacing <= 0):
        raise MeasureError("clock edges are not in time order")
    measured = float(np.median(spacing))
    for rate in RATES_MSPS:
        period = 1e-6 / rate
        if abs(measured - period) <= TOLERANCE * period:
            return period
    raise MeasureError(f"a clock period of {measured * 1e9:.4g} ns is none of the rate modes")


def read_delay(period):
    """The held output is read 0.4 of a period after the hold edge."""
    return READ_FRACTION * period


# CHANGES OF RATE
WAKE_BUDGET = 500e-9
WAKE_PERIODS = 5


class ChangeSample(NamedTuple):
    change: float
    period: float
    ready_time: float
    budget: float
    error_pct: float
    common_mode_mv: float


def change_times(time, pins, vdd, merge=5e-9):
    """Times at which any rate pin crosses vdd/2, with crossings closer than merge taken as one change."""
    found = np.sort(np.concatenate([crossings(time, pin, vdd / 2, "both") for pin in pins]))
    changes = []
    for moment in found:
        if not changes or moment - changes[-1] > merge:
            changes.append(float(moment))
    return changes


def first_ready_sample(time, clock, ready, positive, negative, reference, change, end, vdd):
    """The first ready sample after a change of rate against the last one before end, and its timing.

    The error is in percent of the last held difference, the common mode against the reference in mV, and
    ready must rise within 500 ns or five periods of the new rate, whichever is longer.
    """
    time = np.asarray(time, dtype=float)
    edges = crossings(time, clock, vdd / 2, "falling")
    edges = edges[(edges > change) & (edges < end)]
    period = mode_period(edges)
    delay = read_delay(period)
    rises = crossings(time, ready, vdd / 2, "rising")
    rises = rises[(rises > change) & (rises < end)]
    if rises.size == 0:
        raise MeasureError(f"ready does not rise between the change at {change * 1e9:.6g} ns and {end * 1e9:.6g} ns")
    readable = edges[(edges + delay < end) & (edges + delay <= time[-1])]
    flagged = readable[sample_at(time, ready, readable + delay, "ready") > vdd / 2]
    flagged = flagged[flagged + delay > rises[0]]
    if flagged.size < 2:
        raise MeasureError(f"fewer than two ready samples after the change at {change * 1e9:.6g} ns")
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    first, last = sample_at(time, difference, [flagged[0] + delay, flagged[-1] + delay], "held difference")
    if last == 0:
        raise MeasureError("the last held difference is zero")
    common = (sample_at(time, positive, [flagged[0] + delay])[0] + sample_at(time, negative, [flagged[0] + delay])[0]) / 2
    offset = common - sample_at(time, reference, [flagged[0] + delay])[0]
    return ChangeSample(change=change, period=period, ready_time=float(rises[0] - change),
                        budget=max(WAKE_BUDGET, WAKE_PERIODS * period),
                        error_pct=float(abs(first - last) / abs(last) * 100), common_mode_mv=float(abs(offset) * 1e3))


def worst_change(samples):
    """The largest error, common mode and ready time against its budget over the changes."""
    if not samples:
        raise MeasureError("no change of rate was measured")
    return {"error_pct": max(sample.error_pct for sample in samples),
            "common_mode_mv": max(sample.common_mode_mv for sample in samples),
            "ready_ratio": max(sample.ready_time / sample.budget for sample in samples)}
