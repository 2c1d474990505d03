import numpy as np


class MeasureError(ValueError):
    pass


def as_waveform(time, value, name="waveform"):
    """Time and value as float arrays, checked for length, finite values and non-decreasing time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError(f"{name}: time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasureError(f"{name}: fewer than 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: NaN or infinite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time goes backwards")
    return time, value


def sample_at(time, value, when, name="waveform"):
    """Value at each time in `when` by linear interpolation. Fails if any time lies outside the waveform."""
    time, value = as_waveform(time, value, name)
    when = np.asarray(when, dtype=float)
    if when.size == 0:
        raise MeasureError(f"{name}: no sample times")
    if not np.all(np.isfinite(when)):
        raise MeasureError(f"{name}: NaN or infinite sample time")
    outside = (when < time[0]) | (when > time[-1])
    if np.any(outside):
        first = float(when[outside].flat[0])
        raise MeasureError(f"{name}: sample time {first:.6g} s outside {time[0]:.6g} to {time[-1]:.6g} s")
    if np.iscomplexobj(value):
        raise MeasureError(f"{name}: complex waveform")
    return np.interp(when, time, value.astype(float))


def crossings(time, value, level, direction="rising"):
    """Times where value crosses level, by linear interpolation. direction is rising, falling or both."""
    time, value = as_waveform(time, value)
    if direction not in ("rising", "falling", "both"):
        raise MeasureError(f"unknown direction {direction!r}")
    above = value.astype(float) > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rising":
        index = index[above[index + 1]]
    elif direction == "falling":
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
