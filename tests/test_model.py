import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model as extract
from measure.spectrum import falling_edges
from measure.waveform import MeasureError
from measure.wrdata import WrdataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "model" / "gensa.sv", ROOT / "rtl" / "wake_sequencer.sv"]


def closed_form_margin(gain, p1, p2):
    """Crossover and phase margin of T0 / ((1 + s/p1)(1 + s/p2)), from |T(j wc)| = 1."""
    b = p1**2 + p2**2
    c = (1 - gain**2) * p1**2 * p2**2
    wc = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    return wc / (2 * math.pi), 180 - math.degrees(math.atan(wc / p1) + math.atan(wc / p2))


def closed_loop_step(t, gain, p1, p2):
    """Step response of T/(1 + T), over its final value, for the two-pole T; t in s, poles in rad/s."""
    roots = np.roots([1, p1 + p2, p1 * p2 * (1 + gain)]).astype(complex)
    r1, r2 = roots
    return np.real(1 + (r2 * np.exp(r1 * t) - r1 * np.exp(r2 * t)) / (r1 - r2))


# TWO-POLE LOOP FROM AC DATA

@pytest.mark.parametrize("gain_db, f1, f2", [(54, 140e3, 1.5e9), (60, 1e4, 30e6), (50, 3e5, 150e6)])
def test_two_pole_loop_from_ac(gain_db, f1, f2):
    gain = 10 ** (gain_db / 20)
    frequency = np.logspace(4, 10, 6 * 100 + 1)
    s = 2j * np.pi * frequency
    figures = extract.loop_figures(frequency, gain / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2))))
    crossover, margin = closed_form_margin(gain, 2 * np.pi * f1, 2 * np.pi * f2)
    # the DC gain, although the lowest frequency lies at or near the dominant pole
    assert figures.loop_gain_db == pytest.approx(gain_db, abs=1e-4)
    assert figures.crossover_mhz == pytest.approx(crossover / 1e6, rel=1e-3)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.05)
    poles = extract.two_pole(*figures)
    assert poles.p1_hz == pytest.approx(f1, rel=1e-2)
    assert poles.p2_hz == pytest.approx(f2, rel=1e-2)


def test_two_pole_exact_and_single_pole():
    gain, p1, p2 = 500.0, 2 * np.pi * 1e5, 2 * np.pi * 80e6
    crossover, margin = closed_form_margin(gain, p1, p2)
    poles = extract.two_pole(20 * math.log10(gain), crossover / 1e6, margin)
    assert poles.p1_hz == pytest.approx(1e5, rel=1e-9) and poles.p2_hz == pytest.approx(80e6, rel=1e-9)
    single = extract.two_pole(60, 10, 95)
    assert single.p2_hz == math.inf and single.p1_hz == pytest.approx(10e6 / math.sqrt(1e6 - 1), rel=1e-12)


def test_two_pole_failures():
    with pytest.raises(MeasureError):
        extract.two_pole(3, 10, 10)
    with pytest.raises(MeasureError):
        extract.two_pole(-6, 10, 60)
    freq = np.logspace(4, 10, 121)
    s = 2j * np.pi * freq
    with pytest.raises(MeasureError, match="positive feedback"):
        extract.loop_figures(freq, -1000 / ((1 + s / 1e5) * (1 + s / 1e9)))
    with pytest.raises(MeasureError):
        extract.loop_figures(freq, np.where(freq > 1e7, np.nan, 1000 / (1 + s / 1e5)))


# SLEW RATE AND DELAY

def slewing_step(rate, height=0.5, tau=2e-9, edge=100e-9, start=1e-9, kick=0.0):
    """Zero until edge + start, then a ramp at rate, then exponential settling to height."""
    time = np.linspace(0, 500e-9, 250001)
    linear = abs(height) - rate * tau
    ramp_end = edge + start + linear / rate
    since = time - edge - start
    value = np.where(time < edge + start, 0.0, np.where(time < ramp_end, rate * since,
                     abs(height) - rate * tau * np.exp(-(time - ramp_end) / tau)))
    # a short kick of `kick` V over 0.2 ns at the start of the ramp
    value = value + kick * np.clip(since / 0.2e-9, 0, 1)
    return time, np.sign(height) * value, edge


@pytest.mark.parametrize("rate", [0.05e9, 0.1e9])
def test_slew_rate_known_in_both_directions(rate):
    for height in (0.5, -0.5):
        time, value, edge = slewing_step(rate, height)
        assert extract.slew_rate(time, value, edge + 1e-9, edge + 40e-9) == pytest.approx(rate, rel=1e-3)


def test_slew_rate_ignores_a_short_kick():
    time, value, edge = slewing_step(0.09e9, kick=0.04)
    assert extract.slew_rate(time, value, edge, edge + 40e-9) == pytest.approx(0.09e9, rel=1e-3)


def test_slew_rate_failures():
    time, value, edge = slewing_step(0.1e9)
    with pytest.raises(MeasureError):
        extract.slew_rate(time, value, edge, edge + 0.5e-9)
    with pytest.raises(MeasureError, match="does not move"):
        extract.slew_rate(time, 0 * time, edge, edge + 40e-9)
    with pytest.raises(MeasureError):
        extract.slew_rate(time, np.where(time > 120e-9, np.nan, value), edge, edge + 40e-9)


def phases(ph2_delay):
    time = np.linspace(0, 200e-9, 20001)
    clock = np.interp(time, [0, 50e-9, 50.5e-9, 100e-9, 100.5e-9, 150e-9, 150.5e-9], [1.2, 1.2, 0, 0, 1.2, 1.2, 0])
    rise = 50.25e-9 + ph2_delay
    phase = np.interp(time, [0, rise - 0.1e-9, rise + 0.1e-9, 100e-9, 100.2e-9, 200e-9], [0, 0, 1.2, 1.2, 0, 0])
    return time, clock, phase


def test_phase_delay_known():
    time, clock, phase = phases(1.5e-9)
    edge = falling_edges(time, clock, 1.2)[0]
    assert edge == pytest.approx(50.25e-9, abs=1e-15)
    assert extract.phase_delay(time, clock, phase, 1.2, edge) == pytest.approx(1.5e-9, abs=1e-13)


def test_phase_delay_takes_the_rise_after_the_edge():
    # ph2 rises before the edge: no rise follows within 10 ns, and the fall after the edge does not count
    time, clock, phase = phases(-2e-9)
    with pytest.raises(MeasureError, match="does not rise"):
        extract.phase_delay(time, clock, phase, 1.2, 50.25e-9)
    with pytest.raises(MeasureError):
        extract.phase_delay(time, clock, phase, 1.2, 250e-9)


# STATIC ODD-ORDER TERM

@pytest.mark.parametrize("cubic", [-1e-3, 2e-3])
def test_odd_order_fit_known(cubic):
    x = np.array([-0.5, -0.25, 0.0, 0.25, 0.5])
    y = 0.998 * (x + cubic * x**3) + 2e-4 + 3e-3 * x**2
    fit = extract.odd_order_fit(x, y)
    assert fit.cubic == pytest.approx(cubic, rel=1e-9)
    assert fit.gain == pytest.approx(0.998, rel=1e-9)
    assert fit.offset == pytest.approx(2e-4, rel=1e-6) and fit.square == pytest.approx(3e-3, rel=1e-6)
    # the term does not depend on the staircase's own gain
    assert extract.odd_order_fit(x, 2 * y).cubic == pytest.approx(cubic, rel=1e-9)


def test_odd_order_fit_failures():
    x = np.array([-0.5, -0.25, 0.0, 0.25, 0.5])
    with pytest.raises(MeasureError, match="distinct"):
        extract.odd_order_fit(x[:4], x[:4])
    with pytest.raises(MeasureError, match="distinct"):
        extract.odd_order_fit([0.1, 0.1, 0.2, 0.2, 0.3], [0.1, 0.1, 0.2, 0.2, 0.3])
    with pytest.raises(MeasureError, match="both signs"):
        extract.odd_order_fit(x + 0.6, x + 0.6)
    with pytest.raises(MeasureError):
        extract.odd_order_fit(x, np.where(x > 0.3, np.nan, x))
    with pytest.raises(MeasureError):
        extract.odd_order_fit(x, x[:4])


def held_staircase(levels, cubic):
    """S/H waveform: clock 10 MHz, ready from the hold edge at 350 ns, each flagged hold holding x + cubic x^3."""
    time = np.linspace(0, 800e-9, 80001)
    clock = (np.mod(time - 0.25e-9, 100e-9) < 50e-9) * 1.2
    edges = np.arange(len(levels)) * 100e-9 + 350.25e-9
    ready = (time > 350.3e-9) * 1.2
    applied = np.full_like(time, levels[0])
    output = np.zeros_like(time)
    for edge, level in zip(edges, levels):
        applied[time > edge - 75e-9] = level
        output[(time > edge) & (time < edge + 50e-9)] = level + cubic * level**3
    return time, output, applied, clock, ready


def test_staircase_and_fit_known():
    levels = [-0.5, -0.25, 0.0, 0.25, 0.5]
    time, output, applied, clock, ready = held_staircase(levels, -2e-3)
    inputs, outputs = extract.staircase(time, output, applied, clock, ready, 1.2, 5)
    assert np.allclose(inputs, levels, atol=1e-12)
    assert extract.odd_order_fit(inputs, outputs).cubic == pytest.approx(-2e-3, rel=1e-9)
    with pytest.raises(MeasureError, match="expected 6"):
        extract.staircase(time, output, applied, clock, ready, 1.2, 6)


# WAKE-UP

def approach(time, start, tau, final):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_bias_wake_known_in_either_order():
    time = np.linspace(0, 400e-9, 40001)
    start, stop = 50e-9, 300e-9
    slow, fast = approach(time, start, 20e-9, 0.36), approach(time, start, 5e-9, 0.76)
    expected = 20e-9 * math.log(100 / (1 + 100 * math.exp(-250 / 20)))
    assert extract.bias_wake(time, {"vcmin": slow, "bp": fast}, start, stop) == pytest.approx(expected, rel=1e-3)
    assert extract.bias_wake(time, {"bp": fast, "vcmin": slow}, start, stop) == pytest.approx(expected, rel=1e-3)
    assert extract.bias_wake(time, {"bp": fast}, start, stop) == pytest.approx(5e-9 * math.log(100), rel=1e-3)
    # a node that falls to its value is measured as well as one that rises
    falling = 1.2 - approach(time, start, 10e-9, 0.44)
    assert extract.bias_wake(time, {"bp": falling}, start, stop) == pytest.approx(
        10e-9 * math.log(0.44 / (0.01 * 0.76)), rel=1e-3)


def test_bias_wake_failures():
    time = np.linspace(0, 400e-9, 40001)
    node = approach(time, 50e-9, 20e-9, 0.36)
    with pytest.raises(MeasureError, match="zero"):
        extract.bias_wake(time, {"s": 0 * time}, 50e-9, 300e-9)
    with pytest.raises(MeasureError, match="not after"):
        extract.bias_wake(time, {"s": node}, 300e-9, 50e-9)
    with pytest.raises(MeasureError):
        extract.bias_wake(time, {}, 50e-9, 300e-9)
    with pytest.raises(MeasureError):
        extract.bias_wake(time, {"s": node[:-1]}, 50e-9, 300e-9)


def wake_waveforms(release, ready_edge):
    time = np.linspace(0, 600e-9, 60001)
    clock = (np.mod(time - 0.25e-9, 100e-9) < 50e-9) * 1.2
    pd = (time < release) * 1.2
    ready = (time > ready_edge + 0.2e-9) * 1.2
    return time, pd, clock, ready


def test_ready_time_known():
    time, pd, clock, ready = wake_waveforms(51.25e-9, 350.25e-9)
    assert extract.ready_time(time, pd, clock, ready, 1.2) == pytest.approx(339e-9, abs=0.02e-9)
    # ready late by a clock period moves the sample a period later
    time, pd, clock, ready = wake_waveforms(51.25e-9, 450.25e-9)
    assert extract.ready_time(time, pd, clock, ready, 1.2) == pytest.approx(439e-9, abs=0.02e-9)


def test_ready_time_failures():
    time, pd, clock, ready = wake_waveforms(51.25e-9, 350.25e-9)
    with pytest.raises(MeasureError, match="2 times"):
        extract.ready_time(time, np.where((time > 20e-9) & (time < 30e-9), 0, pd), clock, ready, 1.2)
    with pytest.raises(MeasureError, match="no sample"):
        extract.ready_time(time, pd, clock, 0 * ready, 1.2)
    with pytest.raises(MeasureError, match="high at the start"):
        extract.ready_time(time, pd, clock, 0 * ready + 1.2, 1.2)


# RECORD

def tone_record(cubic, spur=0.0, count=4096, tone_bin=1983, amplitude=0.4):
    n = np.arange(count)
    x = amplitude * np.sin(2 * np.pi * tone_bin * n / count + 0.3)
    return x + cubic * x**3 + spur * np.sin(2 * np.pi * 100 * n / count)


def test_record_sfdr_known_spur():
    edges = 350.25e-9 + 100e-9 * np.arange(4100)
    ready = np.full(4100, 1.2)
    ready[:2] = 0
    held = np.concatenate([[0.0, 0.0], tone_record(1e-3), [0.0, 0.0]])
    expected = extract.cubic_sfdr_db(0.4, 1e-3)
    assert expected == pytest.approx(20 * math.log10(0.4 * (1 + 0.75e-3 * 0.16) / (1e-3 * 0.064 / 4)), rel=1e-12)
    assert extract.record_sfdr(edges, held, ready, 1.2, 4096, 1983) == pytest.approx(expected, abs=1e-6)
    assert extract.cubic_sfdr_db(0.4, -1e-3) == pytest.approx(expected, abs=0.01)
    # a larger spur elsewhere wins over the harmonic
    held = np.concatenate([[0.0, 0.0], tone_record(1e-3, spur=4e-5), [0.0, 0.0]])
    assert extract.record_sfdr(edges, held, ready, 1.2, 4096, 1983) == pytest.approx(20 * math.log10(0.4 / 4e-5),
                                                                                     abs=0.01)


def test_record_sfdr_failures():
    edges = 100e-9 * np.arange(4096)
    held = tone_record(1e-3)
    ready = np.full(4096, 1.2)
    with pytest.raises(MeasureError, match="record needs"):
        extract.record_sfdr(edges, held, np.where(np.arange(4096) < 3, 0, ready), 1.2, 4096, 1983)
    gapped = edges + np.where(np.arange(4096) > 2000, 1e-9, 0)
    with pytest.raises(MeasureError, match="one a clock period"):
        extract.record_sfdr(gapped, held, ready, 1.2, 4096, 1983)
    with pytest.raises(MeasureError, match="bin 1983"):
        extract.record_sfdr(edges, tone_record(1e-3, tone_bin=1981), ready, 1.2, 4096, 1983)
    with pytest.raises(WrdataError):
        read_wrdata(CASES / "model_record_garbled.txt", ["edge", "held", "ready"])


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    values = extract.read_parameters(CASES / "model_parameters.txt")
    assert values["crossover_mhz"] == 70 and values["cubic"] == -1e-3 and len(values) == 8
    path = tmp_path / "again.txt"
    path.write_text("\n".join(extract.parameter_lines(values)) + "\n")
    assert extract.read_parameters(path) == values
    assert "+cubic=-0.001" in extract.plusargs(values)


@pytest.mark.parametrize("name, message", [("model_parameters_garbled.txt", ":4: not a NAME = VALUE"),
                                           ("model_parameters_short.txt", "no value for wake_ns"),
                                           ("missing.txt", "no such file")])
def test_parameter_file_failures(name, message):
    with pytest.raises(MeasureError, match=message):
        extract.read_parameters(CASES / name)


def test_parameter_file_twice_and_unknown(tmp_path):
    text = (CASES / "model_parameters.txt").read_text()
    (tmp_path / "twice.txt").write_text(text + "cubic = 0\n")
    with pytest.raises(MeasureError, match="twice"):
        extract.read_parameters(tmp_path / "twice.txt")
    (tmp_path / "unknown.txt").write_text(text + "gain = 1\n")
    with pytest.raises(MeasureError, match="unknown"):
        extract.read_parameters(tmp_path / "unknown.txt")


def test_typical_parameters_file():
    path = ROOT / "model" / "typical_parameters.txt"
    assert path.read_text().startswith("# Generated by benches/model.py")
    values = extract.read_parameters(path)
    assert 0 < values["delay_ns"] < 2.5 and values["phase_margin_deg"] > 60


# THE MODEL IN ICARUS

def model_step(tmp_path, **values):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus is not on PATH"
    executable = tmp_path / "step.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(executable), *map(str, SOURCES),
                    str(ROOT / "model" / "step_bench.sv")], check=True, capture_output=True, text=True)
    arguments = [f"+{name}={value}" for name, value in values.items()]
    run = subprocess.run([vvp, "-n", str(executable), "+vdd=1.2", "+release_ns=55.5", "+wave=step.txt", *arguments],
                         cwd=tmp_path, capture_output=True, text=True)
    return run, tmp_path / "step.txt"


QUIET = dict(noise_uvrms=170, wake_ns=130, noise_on=0, seed=1, cubic=0)


def last_step(path):
    data = read_wrdata(path, ["outp", "outn", "clk", "ready", "settled"])
    time, diff = data["time"], data["outp"] - data["outn"]
    return data, time, diff, extract.hold_edge(time, data["clk"], data["ready"], 1.2)


def test_model_single_pole_settles_as_exp(tmp_path):
    # No slewing and a single pole: the error at 40 ns is exp(-(40 ns - delay)/tau), tau = sqrt((T0-1)/(T0+1))/wc
    run, path = model_step(tmp_path, delay_ns=2, slew_v_per_ns=1e6, loop_gain_db=60, crossover_mhz=10,
                           phase_margin_deg=90, **QUIET)
    assert run.returncode == 0, run.stdout + run.stderr
    data, time, diff, edge = last_step(path)
    gain = 1000.0
    tau = math.sqrt((gain - 1) / (gain + 1)) / (2 * math.pi * 10e6)
    error = extract.step_settling(time, diff, data["clk"], data["ready"], 1.2)
    assert error == pytest.approx(100 * math.exp(-38e-9 / tau), rel=1e-3)
    assert diff[-1] == pytest.approx(0.5 * gain / (1 + gain), rel=1e-9)
    # flagged settled 40 ns into a ready hold with its bias awake, never in track
    assert np.interp(edge + 40e-9, time, data["settled"]) < 0.6
    assert np.interp(edge + 200e-9, time, data["settled"]) > 0.6
    assert np.all(data["settled"][(data["clk"] > 0.6)] == 0)


def test_model_two_pole_matches_closed_form(tmp_path):
    gain_db, crossover_mhz, margin = 60, 20, 60
    run, path = model_step(tmp_path, delay_ns=1.5, slew_v_per_ns=1e6, loop_gain_db=gain_db,
                           crossover_mhz=crossover_mhz, phase_margin_deg=margin, **QUIET)
    assert run.returncode == 0, run.stdout + run.stderr
    data, time, diff, edge = last_step(path)
    poles = extract.two_pole(gain_db, crossover_mhz, margin)
    late = np.linspace(edge + 3e-9, edge + 60e-9, 58)
    expected = closed_loop_step(late - edge - 1.5e-9, 1000.0, 2 * np.pi * poles.p1_hz, 2 * np.pi * poles.p2_hz)
    assert expected.max() > 1.05  # it rings, so a swapped pole or a single pole would show
    assert np.allclose(np.interp(late, time, diff) / diff[-1], expected, atol=1e-4)


def test_model_slews_at_its_rate_after_its_delay(tmp_path):
    run, path = model_step(tmp_path, delay_ns=2, slew_v_per_ns=0.05, loop_gain_db=60, crossover_mhz=200,
                           phase_margin_deg=90, **QUIET)
    assert run.returncode == 0, run.stdout + run.stderr
    data, time, diff, edge = last_step(path)
    assert extract.slew_rate(time, diff, edge, edge + 20e-9) == pytest.approx(0.05e9, rel=1e-3)
    # 0.1 V after delay + 0.1 V / 0.05 V/ns, on the rising step
    reached = extract.crossings(time[time > edge], diff[time > edge], 0.1, "rising")[0]
    assert reached - edge == pytest.approx(4e-9, abs=0.02e-9)


def test_model_record_known_spur(tmp_path):
    # A short coherent record through the tone bench: the cubic term alone sets the spur
    executable = tmp_path / "tone.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), *map(str, SOURCES),
                    str(ROOT / "model" / "tone_bench.sv")], check=True, capture_output=True, text=True)
    values = dict(delay_ns=1, slew_v_per_ns=0.1, loop_gain_db=60, crossover_mhz=70, phase_margin_deg=85,
                  noise_uvrms=170, wake_ns=130, noise_on=0, seed=1, cubic=1e-2)
    run = subprocess.run(["vvp", "-n", str(executable), "+vdd=1.2", "+amplitude=0.4", "+tone_bin=31", "+record=64",
                          "+samples=record.txt", *[f"+{name}={value}" for name, value in values.items()]],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    record = read_wrdata(tmp_path / "record.txt", ["edge", "held", "ready"])
    sfdr = extract.record_sfdr(record["edge"], record["held"], record["ready"], 1.2, 64, 31)
    assert sfdr == pytest.approx(extract.cubic_sfdr_db(0.4, 1e-2), abs=0.05)


def test_model_stops_on_a_missing_parameter(tmp_path):
    values = dict(delay_ns=2, slew_v_per_ns=0.05, loop_gain_db=60, crossover_mhz=200, phase_margin_deg=90, **QUIET)
    del values["wake_ns"]
    run, path = model_step(tmp_path, **values)
    assert run.returncode != 0 and "wake_ns" in run.stdout + run.stderr


def test_model_stops_on_an_impossible_loop(tmp_path):
    run, path = model_step(tmp_path, delay_ns=2, slew_v_per_ns=0.05, loop_gain_db=3, crossover_mhz=200,
                           phase_margin_deg=10, **QUIET)
    assert run.returncode != 0 and "no two-pole loop" in run.stdout + run.stderr


# THE BENCH'S DECKS

def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_deck_includes_and_corner_supply(tmp_path, monkeypatch):
    bench = bench_module()
    monkeypatch.setenv("SIGNOFF_HEADER", "/somewhere/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/somewhere/cells.spice")
    text = bench.deck(ROOT / "benches" / "step.sp", 1.08, "/somewhere/kit.spice", saves=["v(xdut.xcore.ph2)"],
                      writes=["wrdata x.txt v(clk)"])
    lines = text.splitlines()
    assert lines[1:4] == [".include /somewhere/header.spice", ".include /somewhere/cells.spice",
                          ".include /somewhere/kit.spice"]
    assert f".include {ROOT / 'spice' / 'gensa.spice'}" in lines
    assert f".include {ROOT / 'benches' / 'fixture.spice'}" in lines
    assert ".param vdd=1.08" in lines and ".param vdd=1.2" not in lines
    assert lines[lines.index(".control") + 1] == "save v(xdut.xcore.ph2)"
    assert lines[lines.index(".endc") - 1] == "wrdata x.txt v(clk)"
    broken = tmp_path / "broken.sp"
    broken.write_text("* title\n.include nothing_here.spice\n.param vdd=1.2\n.end\n")
    with pytest.raises(bench.BenchError, match="does not exist"):
        bench.deck(broken, 1.2, "/somewhere/kit.spice")


def test_kit_cells_of_the_sequencer():
    bench = bench_module()
    text = (ROOT / "build" / "wake_sequencer.spice").read_text()
    assert bench.used_kit_cells(text) == {f"sg13g2_{name}" for name in (
        "a221oi_1", "and2_1", "dfrbpq_1", "inv_1", "mux2_1", "nand2b_1", "nand4_1", "nor2_1", "nor2b_1", "nor3_1",
        "o21ai_1", "tiehi", "xnor2_1", "xor2_1")}
    cells = bench.kit_cells({"sg13g2_tiehi", "sg13g2_dfrbpq_1"})
    assert bench.subcircuits(cells) == {"sg13g2_tiehi", "sg13g2_dfrbpq_1"}
    with pytest.raises(bench.BenchError, match="nokit_cell"):
        bench.kit_cells({"sg13g2_nokit_cell"})
