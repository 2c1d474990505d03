import numpy as np

from .waveform import MeasureError


def integrated_rms(freq, density, upper=None):
    """rms V of a noise density in V/sqrt(Hz), trapezoid of density**2 in linear frequency.

    With upper, the integral stops there, density**2 interpolated in log frequency.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density)
    if freq.ndim != 1 or density.shape != freq.shape or freq.size < 2:
        raise MeasureError("frequency and density must be 1-D arrays of one length, at least 2 points")
    if np.iscomplexobj(density):
        raise MeasureError("noise density is complex")
    density = density.astype(float)
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError("NaN or infinite value in the noise data")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(density < 0):
        raise MeasureError("negative noise density, expected V/sqrt(Hz)")
    power = density**2
    if upper is not None:
        if not freq[0] < upper <= freq[-1]:
            raise MeasureError(f"upper limit {upper:.3g} Hz outside {freq[0]:.3g} to {freq[-1]:.3g} Hz")
        keep = freq < upper
        edge = np.interp(np.log(upper), np.log(freq), power)
        freq = np.append(freq[keep], upper)
        power = np.append(power[keep], edge)
    return float(np.sqrt(np.trapezoid(power, freq)))


def root_sum_square(*parts):
    """Root-sum-square of rms parts, e.g. the sampled and the hold noise."""
    parts = np.asarray(parts, dtype=float)
    if parts.size == 0 or not np.all(np.isfinite(parts)) or np.any(parts < 0):
        raise MeasureError("parts must be finite and not negative, at least one")
    return float(np.sqrt(np.sum(parts**2)))
