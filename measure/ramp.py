from typing import NamedTuple

import numpy as np

from .waveform import MeasureError, as_waveform, crossings, sample_at


class Tracking(NamedTuple):
    largest: float
    late: float
    risen: float


def ramp_tracking(time, source, follower, release, run, late=20e-9, fraction=0.9):
    """Largest |source - follower| from the time source first reaches `fraction` of its value at run,
    and the largest from `late` after that time, both until run."""
    time, source = as_waveform(time, source, "source")
    time, follower = as_waveform(time, follower, "follower")
    if not release < run:
        raise MeasureError(f"run at {run:.6g} s is not after the release at {release:.6g} s")
    settled = float(sample_at(time, source, [release, run], "source")[1])
    ramp = (time >= release) & (time <= run)
    risen = crossings(time[ramp], source[ramp], fraction * settled, "rising")
    if risen.size == 0:
        raise MeasureError(f"source never rises to {fraction:.0%} of {settled:.4g} V before run")
    gap = np.abs(source - follower)
    tracked = (time >= risen[0]) & (time <= run)
    after = (time >= risen[0] + late) & (time <= run)
    if not after.any():
        raise MeasureError(f"no point lies between {late * 1e9:.4g} ns after the rise and run")
    return Tracking(float(gap[tracked].max()), float(gap[after].max()), float(risen[0]))


def largest_excursion(time, positive, negative, reference, start, stop):
    """Largest |output - reference| of either output between start and stop."""
    time, positive = as_waveform(time, positive, "positive output")
    for wave, name in ((negative, "negative output"), (reference, "reference")):
        as_waveform(time, wave, name)
    sample_at(time, positive, [start, stop], "excursion window")
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise MeasureError("no point lies in the excursion window")
    gap = np.maximum(np.abs(positive - reference), np.abs(np.asarray(negative) - reference))
    return float(gap[window].max())
