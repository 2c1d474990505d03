from typing import NamedTuple

import numpy as np

from .waveform import MeasureError


class LoopResult(NamedTuple):
    pm_deg: float
    unity_hz: float
    dc_sign: int


def return_ratio(v_return, v_test=1.0):
    """T = -v_return/v_test, real and positive at low frequency for negative feedback."""
    v_return = np.asarray(v_return)
    v_test = np.asarray(v_test)
    if np.any(v_test == 0):
        raise MeasureError("test source is zero")
    return -v_return / v_test


def phase_margin(freq, ratio):
    """Phase margin of a broken loop from its return ratio T(f).

    pm_deg is 180 + angle(T) at the first frequency where |T| falls through 1, with log-frequency
    interpolation and the phase unwrapped from the lowest frequency. dc_sign is +1 when real(T) > 0
    at the first point (negative feedback), else -1.
    """
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if freq.ndim != 1 or ratio.shape != freq.shape or freq.size < 2:
        raise MeasureError("frequency and return ratio must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(ratio))):
        raise MeasureError("NaN or infinite value in the loop data")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise MeasureError("return ratio is zero")
    if magnitude[0] < 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} < 1 at the lowest frequency {freq[0]:.3g} Hz")
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise MeasureError(f"|T| never falls through 1 up to {freq[-1]:.3g} Hz")
    i = int(falls[0])
    phase = np.unwrap(np.angle(ratio))
    x = np.log(freq[i : i + 2])
    gain = np.log(magnitude[i : i + 2])
    fraction = gain[0] / (gain[0] - gain[1])
    unity = float(np.exp(x[0] + fraction * (x[1] - x[0])))
    angle = phase[i] + fraction * (phase[i + 1] - phase[i])
    dc_sign = 1 if ratio[0].real > 0 else -1
    return LoopResult(float(180 + np.degrees(angle)), unity, dc_sign)


def relative_change(operating, settled, name="current"):
    """Change of an operating-point value against its settled transient value, as a fraction."""
    operating, settled = float(operating), float(settled)
    if not (np.isfinite(operating) and np.isfinite(settled)):
        raise MeasureError(f"{name}: not a number (operating point {operating}, transient {settled})")
    if operating <= 0 or settled <= 0:
        raise MeasureError(f"{name}: not positive (operating point {operating:.4g}, transient {settled:.4g})")
    return (operating - settled) / settled
