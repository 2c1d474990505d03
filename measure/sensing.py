from typing import NamedTuple

import numpy as np

from .waveform import MeasureError


class Setting(NamedTuple):
    common: float
    difference: float
    sensed: float
    change: float
    samples: int


class Sensing(NamedTuple):
    gain: float
    offset: float
    shift: float
    shift_difference: float


def settled_levels(common, difference, sensed, periods=10, average=5, tolerance=20e-6, resolution=1e-3):
    """Settled sensed level of each output setting, from one sample a clock period.

    Consecutive samples whose output common mode and difference stay within `resolution` form one
    setting. Its level is the mean of its last `average` samples, which must differ from the same
    mean `periods` samples earlier by at most `tolerance`. A setting too short to judge that fails.
    """
    arrays = [np.asarray(values, dtype=float) for values in (common, difference, sensed)]
    if any(values.ndim != 1 for values in arrays) or len({values.size for values in arrays}) != 1:
        raise MeasureError("common, difference and sensed must be 1-D arrays of one length")
    common, difference, sensed = arrays
    if common.size < 2:
        raise MeasureError("fewer than 2 samples")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MeasureError("NaN or infinite sample")
    jumps = (np.abs(np.diff(common)) > resolution) | (np.abs(np.diff(difference)) > resolution)
    starts = np.concatenate(([0], np.flatnonzero(jumps) + 1))
    ends = np.concatenate((starts[1:], [common.size]))
    settings = []
    for start, end in zip(starts, ends):
        count = end - start
        if count < periods + average:
            raise MeasureError(f"setting at sample {start} has {count} samples, at least {periods + average} needed")
        level = float(np.mean(sensed[end - average:end]))
        change = level - float(np.mean(sensed[end - periods - average:end - periods]))
        if abs(change) > tolerance:
            raise MeasureError(f"setting at sample {start} not settled: {change * 1e6:.3g} uV "
                               f"over its last {periods} periods")
        settings.append(Setting(float(common[end - 1]), float(difference[end - 1]), level, change, int(count)))
    return settings


def sensing(settings, resolution=1e-3):
    """Sensing gain, offset and the largest shift under a pure difference.

    gain is the slope of the sensed level against the output common mode over the settings with no
    difference. offset is the level with neither common mode nor difference. shift is the signed
    change from that level, largest in magnitude, over the settings with a difference of either
    sign and no common mode; shift_difference is the difference where it occurs.
    """
    quiet = [s for s in settings if abs(s.difference) <= resolution]
    references = [s for s in quiet if abs(s.common) <= resolution]
    if not references:
        raise MeasureError("no setting with neither common mode nor difference")
    commons = np.array([s.common for s in quiet])
    if commons.max() - commons.min() < 10 * resolution:
        raise MeasureError("fewer than two common modes with no difference")
    gain = float(np.polyfit(commons, [s.sensed for s in quiet], 1)[0])
    offset = references[0].sensed
    differential = [s for s in settings if abs(s.common) <= resolution and abs(s.difference) > resolution]
    if not (any(s.difference > 0 for s in differential) and any(s.difference < 0 for s in differential)):
        raise MeasureError("no pure difference of both signs")
    worst = max(differential, key=lambda s: abs(s.sensed - offset))
    return Sensing(gain, offset, worst.sensed - offset, worst.difference)
