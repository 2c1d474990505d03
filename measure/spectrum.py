import numpy as np

from .waveform import MeasureError, crossings, sample_at

MINIMUM_SAMPLES = 16
LEAKAGE_DBC = -40.0


def amplitudes(samples):
    """One-sided amplitude per bin 0..N/2 of a mean-free record with no window."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / samples.size
    spectrum[1:] *= 2
    # The Nyquist bin has no mirror image
    if samples.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sfdr_db(samples, tone_bin=None):
    """SFDR in dB of a coherent record: fundamental over the largest other bin, DC excluded.

    samples are the held values, one a clock period. The fundamental is the largest bin;
    if tone_bin is given it must be that bin.
    """
    samples = np.asarray(samples)
    if samples.ndim != 1 or samples.size < MINIMUM_SAMPLES:
        raise MeasureError(f"record of {samples.size} samples, need at least {MINIMUM_SAMPLES}")
    if np.iscomplexobj(samples) or not np.all(np.isfinite(samples)):
        raise MeasureError("record holds complex, NaN or infinite samples")
    spectrum = amplitudes(samples)
    power = spectrum**2
    fundamental = int(np.argmax(power[1:])) + 1
    if power[fundamental] <= 0:
        raise MeasureError("record has no tone")
    if tone_bin is not None and fundamental != tone_bin:
        raise MeasureError(f"largest bin is {fundamental}, expected the tone in bin {tone_bin}")
    # An off-bin tone spreads into both neighbours, a spur lifts at most one
    neighbours = [k for k in (fundamental - 1, fundamental + 1) if 1 <= k < power.size]
    leakage = min(power[k] for k in neighbours) / power[fundamental]
    if 10 * np.log10(max(leakage, 1e-300)) > LEAKAGE_DBC:
        raise MeasureError(f"tone not in an exact bin: both neighbours of bin {fundamental} within {-LEAKAGE_DBC:.0f} dB")
    others = power.copy()
    others[0] = 0
    others[fundamental] = 0
    spur = others.max()
    if spur <= 0:
        raise MeasureError("no spur above zero, SFDR undefined")
    return float(10 * np.log10(power[fundamental] / spur))


def held_samples(time, value, edges, delay):
    """Value at each edge time + delay by linear interpolation. Fails if any time lies outside the waveform."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasureError("no clock edges")
    return sample_at(time, value, edges + delay, "held_samples")


def falling_edges(time, clock, vdd):
    """Falling edge times of a clock waveform at vdd/2."""
    return crossings(time, clock, vdd / 2, "falling")


def rising_edges(time, clock, vdd):
    """Rising edge times of a clock waveform at vdd/2."""
    return crossings(time, clock, vdd / 2, "rising")


def readable_edges(time, clock, vdd, delay):
    """Falling edges whose read point, delay later, lies inside the waveform."""
    edges = falling_edges(time, clock, vdd)
    return edges[edges + delay < np.asarray(time, dtype=float)[-1]]


def flagged_edges(time, clock, ready, vdd, delay):
    """Readable falling edges at whose read point ready is high."""
    edges = readable_edges(time, clock, vdd, delay)
    return edges[sample_at(time, ready, edges + delay, "ready") > vdd / 2]
