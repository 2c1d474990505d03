import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .loop import phase_margin
from .settle import settling_error_pct
from .spectrum import falling_edges, sfdr_db
from .waveform import MeasureError, as_waveform, crossings, sample_at

PARAMETERS = ("delay_ns", "slew_v_per_ns", "loop_gain_db", "crossover_mhz", "phase_margin_deg", "cubic",
              "noise_uvrms", "wake_ns")
DELAY = 40e-9
ITERATIONS = 100
STRETCHED = 300e-9


class LoopFigures(NamedTuple):
    loop_gain_db: float
    crossover_mhz: float
    phase_margin_deg: float


class Poles(NamedTuple):
    p1_hz: float
    p2_hz: float  # inf for a single pole


class OddFit(NamedTuple):
    gain: float
    cubic: float
    offset: float
    square: float


# LOOP

def loop_figures(frequency, ratio):
    """DC loop gain, crossover and phase margin of a return ratio T(f) read as a two-pole loop.

    The loop gain is the DC gain T0 of the two-pole loop whose |T| at the lowest frequency is the
    measured one, since the dominant pole already lowers |T| there a little.
    """
    result = phase_margin(frequency, ratio)
    if result.dc_sign != 1:
        raise MeasureError("the loop is positive feedback at its lowest frequency")
    lowest = float(np.asarray(frequency, dtype=float)[0])
    measured = abs(complex(np.asarray(ratio)[0]))
    crossover, margin = result.unity_hz / 1e6, result.pm_deg
    gain = measured
    for _ in range(ITERATIONS):
        poles = two_pole(20 * math.log10(gain), crossover, margin)
        drop = math.sqrt((1 + (lowest / poles.p1_hz) ** 2) * (1 + (lowest / poles.p2_hz) ** 2))
        if abs(measured * drop - gain) <= 1e-12 * gain:
            return LoopFigures(20 * math.log10(measured * drop), crossover, margin)
        gain = measured * drop
    raise MeasureError(f"the loop gain does not converge from {20 * math.log10(measured):.4g} dB at "
                       f"{lowest:.4g} Hz")


def two_pole(loop_gain_db, crossover_mhz, phase_margin_deg):
    """Poles of T(s) = T0 / ((1 + s/p1)(1 + s/p2)) with the given loop gain, crossover and margin.

    With a = atan(wc/p1) and b = atan(wc/p2), a + b = 180 - margin and cos a cos b = 1/T0, so
    cos(a - b) = 2/T0 - cos(a + b). A margin of 90 degrees or more gives a single pole (p2 infinite).
    The model solves the same equations.
    """
    if not (loop_gain_db > 0 and crossover_mhz > 0 and 0 < phase_margin_deg < 180):
        raise MeasureError(f"no loop has {loop_gain_db:.4g} dB, {crossover_mhz:.4g} MHz and {phase_margin_deg:.4g} deg")
    gain = 10 ** (loop_gain_db / 20)
    crossover = crossover_mhz * 1e6
    if phase_margin_deg >= 90:
        return Poles(crossover / math.sqrt(gain**2 - 1), math.inf)
    total = math.radians(180 - phase_margin_deg)
    cosine = 2 / gain - math.cos(total)
    if abs(cosine) > 1:
        raise MeasureError(f"no two-pole loop has {loop_gain_db:.4g} dB, {crossover_mhz:.4g} MHz and "
                           f"{phase_margin_deg:.4g} deg")
    spread = math.acos(cosine)
    return Poles(crossover / math.tan((total + spread) / 2), crossover / math.tan((total - spread) / 2))


# STEP

def hold_edge(time, clock, ready, vdd, delay=DELAY):
    """The last falling clk edge, checked as the step bench checks it: a stretched hold and a sample flagged ready."""
    edges = falling_edges(time, clock, vdd)
    if edges.size < 2:
        raise MeasureError("the clock has fewer than two falling edges")
    last = float(edges[-1])
    if time[-1] - last < STRETCHED:
        raise MeasureError(f"the last hold lasts {(time[-1] - last) * 1e9:.4g} ns, not the stretched 400 ns")
    if sample_at(time, ready, [last + delay], "ready")[0] < vdd / 2:
        raise MeasureError("the measured step is not a sample flagged ready")
    return last


def step_settling(time, diff, clock, ready, vdd, delay=DELAY):
    """Settling error in % of the last step at delay after its hold edge, against the end of the run."""
    edge = hold_edge(time, clock, ready, vdd, delay)
    return settling_error_pct(time, diff, edge, time[-1], delay)


def phase_delay(time, clock, phase, vdd, edge, within=10e-9):
    """Time from the falling clk edge at `edge` to the next rising crossing of a phase at vdd/2."""
    sample_at(time, clock, [edge], "clock")
    rises = crossings(time, phase, vdd / 2, "rising")
    rises = rises[(rises >= edge) & (rises <= edge + within)]
    if rises.size == 0:
        raise MeasureError(f"the phase does not rise within {within * 1e9:.4g} ns of the edge at {edge * 1e9:.6g} ns")
    return float(rises[0] - edge)


def slew_rate(time, diff, start, stop, sustained=1e-9, window=0.1e-9):
    """Steepest |d diff/dt| between start and stop that lasts `sustained` in all, in V/s.

    The local rate is the change over `window` on a grid of window/10. Sorted from the steepest, the
    rate at `sustained` of grid time is the result, so a kick shorter than that (the charge of the
    flip-around switches at the start of ph2) does not count as slewing.
    """
    time, diff = as_waveform(time, diff, "slewing")
    if not stop - start > sustained + window:
        raise MeasureError(f"the slewing window {(stop - start) * 1e9:.4g} ns is shorter than "
                           f"{(sustained + window) * 1e9:.4g} ns")
    spacing = window / 10
    grid = np.arange(start, stop - window, spacing)
    change = sample_at(time, diff, grid + window, "slewing") - sample_at(time, diff, grid, "slewing")
    rates = np.sort(np.abs(change))[::-1] / window
    rate = float(rates[int(round(sustained / spacing))])
    if rate == 0:
        raise MeasureError("the output does not move")
    return rate


# STATIC ODD-ORDER TERM

def staircase(time, output, applied, clock, ready, vdd, levels, delay=DELAY):
    """Input at each hold edge flagged ready, and the held output at delay after it."""
    edges = falling_edges(time, clock, vdd)
    edges = edges[edges + delay <= time[-1]]
    if edges.size == 0:
        raise MeasureError("no hold edge with its sample inside the run")
    flagged = edges[sample_at(time, ready, edges + delay, "ready") > vdd / 2]
    if flagged.size != levels:
        raise MeasureError(f"expected {levels} samples flagged ready, found {flagged.size}")
    return sample_at(time, applied, flagged, "input"), sample_at(time, output, flagged + delay, "output")


def odd_order_fit(inputs, outputs, minimum_levels=5):
    """Fit y = a0 + a1 x + a2 x^2 + a3 x^3 to held outputs y against inputs x, return a1, a3/a1, a0, a2.

    The model's final value is g (x + cubic x^3). The ratio a3/a1 does not depend on the staircase's own
    gain a1, which holds the capacitor ratio and the settling residue at the read time, so cubic = a3/a1
    and the model takes g from the loop gain instead. Over levels symmetric about zero the even terms
    a0 and a2 are orthogonal to the odd ones and do not move them.
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasureError("inputs and outputs must be 1-D arrays of one length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("NaN or infinite level")
    distinct = np.unique(np.round(x, 6))
    if distinct.size < minimum_levels:
        raise MeasureError(f"{distinct.size} distinct levels, the fit needs at least {minimum_levels}")
    if not (x.min() < 0 < x.max()):
        raise MeasureError("the levels do not span both signs")
    basis = np.vstack([np.ones_like(x), x, x**2, x**3]).T
    (a0, a1, a2, a3), *_ = np.linalg.lstsq(basis, y, rcond=None)
    if a1 == 0:
        raise MeasureError("zero gain")
    return OddFit(float(a1), float(a3 / a1), float(a0), float(a2))


# WAKE-UP

def release_time(time, pd, vdd):
    release = crossings(time, pd, vdd / 2, "falling")
    if release.size != 1:
        raise MeasureError(f"pd falls {release.size} times, once expected")
    return float(release[0])


def ready_time(time, pd, clock, ready, vdd, delay=DELAY):
    """Time from the release of pd to the first sample flagged ready (its hold edge + delay)."""
    time, ready = as_waveform(time, ready, "ready")
    release = release_time(time, pd, vdd)
    if ready[0] > vdd / 2:
        raise MeasureError("ready is high at the start of the run")
    edges = falling_edges(time, clock, vdd)
    edges = edges[(edges > release) & (edges + delay <= time[-1])]
    if edges.size == 0:
        raise MeasureError("no hold edge after the release")
    flagged = edges[sample_at(time, ready, edges + delay, "ready") > vdd / 2]
    if flagged.size == 0:
        raise MeasureError("no sample flagged ready")
    return float(flagged[0] + delay - release)


def bias_wake(time, nodes, start, stop, band=0.01):
    """Time from start until every node stays within band (relative) of its value at stop.

    nodes maps names to waveforms. The result is the latest time, over the nodes, at which a node
    last leaves its band before stop, less start.
    """
    if not start < stop:
        raise MeasureError(f"stop {stop:.6g} s is not after start {start:.6g} s")
    if not nodes:
        raise MeasureError("no bias nodes given")
    latest = start
    for name, wave in nodes.items():
        time, wave = as_waveform(time, wave, name)
        final = float(sample_at(time, wave, [start, stop], name)[1])
        if final == 0:
            raise MeasureError(f"{name} is zero at the end of the wake-up")
        window = (time >= start) & (time <= stop)
        outside = np.flatnonzero(window & (np.abs(wave - final) > band * abs(final)))
        if outside.size:
            index = outside[-1]
            if index + 1 >= time.size or time[index + 1] > stop:
                raise MeasureError(f"{name} is outside its band at the end of the wake-up")
            # where the node enters the band for good, by linear interpolation
            level = final + np.sign(wave[index] - final) * band * abs(final)
            t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
            latest = max(latest, float(t0 + (level - v0) / (v1 - v0) * (t1 - t0)))
    return latest - start


# RECORD

def record_sfdr(edges, held, ready, vdd, record, tone_bin, period=100e-9):
    """SFDR of the first `record` held samples flagged ready, which must come one a clock period."""
    edges = np.asarray(edges, dtype=float)
    held = np.asarray(held, dtype=float)
    ready = np.asarray(ready, dtype=float)
    if edges.ndim != 1 or held.shape != edges.shape or ready.shape != edges.shape:
        raise MeasureError("edges, samples and ready flags must be 1-D arrays of one length")
    flagged = np.flatnonzero(ready > vdd / 2)
    if flagged.size < record:
        raise MeasureError(f"{flagged.size} samples flagged ready, the record needs {record}")
    chosen = flagged[:record]
    if np.any(np.diff(chosen) != 1) or np.any(np.abs(np.diff(edges[chosen]) - period) > 1e-12):
        raise MeasureError("the flagged samples are not one a clock period")
    return sfdr_db(held[chosen], tone_bin)


def cubic_sfdr_db(amplitude, cubic):
    """SFDR of x + cubic x^3 for a tone of the given amplitude: fundamental over the third harmonic."""
    if cubic == 0:
        raise MeasureError("no third harmonic without a cubic term")
    fundamental = amplitude * (1 + 0.75 * cubic * amplitude**2)
    return float(20 * np.log10(abs(fundamental) / abs(cubic * amplitude**3 / 4)))


# PARAMETER FILE

LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def parameter_lines(values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return [f"{name} = {values[name]:.6g}" for name in PARAMETERS]


def read_parameters(path):
    """NAME = VALUE lines of a model parameter file, # comments allowed, every parameter once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0]
        if not text.strip():
            continue
        match = LINE.match(text)
        if not match:
            raise MeasureError(f"{path}:{number}: not a NAME = VALUE line: {line.strip()[:60]!r}")
        name, word = match.groups()
        if name not in PARAMETERS:
            raise MeasureError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def plusargs(values):
    return [f"+{name}={value:.10g}" for name, value in values.items()]
