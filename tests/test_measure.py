import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.loop import phase_margin, return_ratio
from measure.noise import integrated_rms, root_sum_square
from measure.settle import ready_sample, settling_error_pct, worst_settling
from measure.spectrum import falling_edges, held_samples, rising_edges, sfdr_db
from measure.waveform import MeasureError, crossings
from measure.wrdata import WrdataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FS = 10e6
N = 64
TONE = 31


def ngspice(deck, folder):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run([executable, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr


# WRDATA

def test_wrdata_transient():
    data = read_wrdata(CASES / "rc_tran.txt", ["v(out)", "V(IN)"])
    assert list(data) == ["time", "v(out)", "v(in)"]
    assert data["time"].size == 73
    late = data["time"] > 1.1e-6
    tau = 1e3 * 1e-9
    expected = 1 - np.exp(-(data["time"][late] - 1e-6) / tau)
    assert np.allclose(data["v(out)"][late], expected, atol=2e-3)


def test_wrdata_complex_ac():
    data = read_wrdata(CASES / "rc_ac.txt", ["v(out)", "v(in)"])
    frequency = data["frequency"]
    assert frequency.dtype == float and np.iscomplexobj(data["v(out)"])
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert np.allclose(data["v(out)"], expected, rtol=1e-6)
    assert np.allclose(data["v(in)"], 1)


def test_wrdata_expressions_and_mixed_columns():
    data = read_wrdata(CASES / "rc_ac_expressions.txt")
    assert list(data) == ["frequency", "ratio", "mag(v(out))", "v(out) - v(in)"]
    assert np.iscomplexobj(data["ratio"]) and not np.iscomplexobj(data["mag(v(out))"])
    assert np.allclose(np.abs(data["ratio"]), data["mag(v(out))"], rtol=1e-6)
    assert data["ratio"][0].real < 0


def test_wrdata_repeated_scale():
    single = read_wrdata(CASES / "rc_ac.txt")
    multi = read_wrdata(CASES / "rc_ac_multiscale.txt")
    assert list(multi) == list(single)
    assert np.array_equal(multi["v(out)"], single["v(out)"])


def test_wrdata_matches_ngspice_now(tmp_path):
    ngspice(CASES / "rc_lowpass.sp", tmp_path)
    for name in ("rc_ac.txt", "rc_ac_multiscale.txt", "rc_ac_expressions.txt", "rc_tran.txt"):
        fresh, stored = read_wrdata(tmp_path / name), read_wrdata(CASES / name)
        assert list(fresh) == list(stored)
        for key in stored:
            assert np.allclose(fresh[key], stored[key], rtol=1e-7, atol=1e-15)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "header_only.txt", "garbled.txt",
                                  "nan.txt", "short_line.txt", "underscore.txt"])
def test_wrdata_bad_files(name):
    with pytest.raises(WrdataError):
        read_wrdata(CASES / name)


def test_wrdata_missing_column():
    with pytest.raises(WrdataError, match="v\\(outp\\)"):
        read_wrdata(CASES / "rc_tran.txt", ["v(out)", "v(outp)"])


def test_wrdata_script_exit_code():
    good = subprocess.run([sys.executable, "-m", "measure.wrdata", str(CASES / "rc_ac.txt"), "v(out)"],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and "v(out) complex 7 points" in good.stdout
    bad = subprocess.run([sys.executable, "-m", "measure.wrdata", str(CASES / "nan.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and "NaN" in bad.stderr


# SPECTRUM

def record(bins_and_amplitudes, offset=0.6, phase=0.3):
    n = np.arange(N)
    x = np.full(N, offset)
    for k, a in bins_and_amplitudes:
        x += a * np.sin(2 * np.pi * k * n / N + phase * k)
    return x


def test_sfdr_known_harmonic():
    # 3rd harmonic of bin 31 aliases to bin 29
    assert sfdr_db(record([(TONE, 0.4), (3 * TONE, 0.4e-3)]), TONE) == pytest.approx(60.0, abs=1e-6)
    assert sfdr_db(record([(TONE, 0.4), (2, 0.4 * 10**-2.5)])) == pytest.approx(50.0, abs=1e-6)


def test_sfdr_nyquist_spur_amplitude():
    n = np.arange(N)
    x = 0.4 * np.sin(2 * np.pi * TONE * n / N + 0.3) + 4e-4 * np.cos(np.pi * n)
    assert sfdr_db(x) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_largest_spur_wins_in_both_orders():
    low_first = record([(TONE, 0.4), (5, 4e-3), (20, 4e-4)])
    high_first = record([(TONE, 0.4), (5, 4e-4), (20, 4e-3)])
    assert sfdr_db(low_first) == pytest.approx(40.0, abs=1e-6)
    assert sfdr_db(high_first) == pytest.approx(40.0, abs=1e-6)


def test_sfdr_spur_beside_tone_is_not_leakage():
    assert sfdr_db(record([(TONE, 0.4), (TONE - 1, 4e-3)])) == pytest.approx(40.0, abs=1e-6)


def test_sfdr_rejects_leakage():
    n = np.arange(N)
    with pytest.raises(MeasureError, match="exact bin"):
        sfdr_db(0.4 * np.sin(2 * np.pi * 31.2 * n / N))


def test_sfdr_rejects_bad_records():
    good = record([(TONE, 0.4), (3 * TONE, 4e-4)])
    with pytest.raises(MeasureError):
        sfdr_db(good[:8])
    with pytest.raises(MeasureError):
        sfdr_db(np.where(np.arange(N) == 5, np.nan, good))
    with pytest.raises(MeasureError):
        sfdr_db(np.full(N, 0.6))
    with pytest.raises(MeasureError, match="bin 30"):
        sfdr_db(good, 30)


def sample_and_hold(delay_error=0.0):
    """Held waveform of a 4.84375 MHz tone with a 3rd-order term, clock falling at k/fs + 50 ns."""
    edges = np.arange(N) / FS + 50e-9
    time = np.linspace(0, edges[-1] + 100e-9, 200001)
    tone = lambda t: 0.4 * np.sin(2 * np.pi * TONE / N * FS * t)
    held = np.zeros_like(time)
    for k, edge in enumerate(edges):
        value = tone(edge) + 0.05 * tone(edge) ** 3
        held = np.where(time >= edge, value, held)
    return time, held, edges, tone


def test_held_samples_and_sfdr_chain():
    time, held, edges, tone = sample_and_hold()
    samples = held_samples(time, held, edges, 40e-9)
    x = tone(edges)
    assert np.allclose(samples, x + 0.05 * x**3, atol=1e-12)
    # x + b x^3 puts b A^3/4 at 3 f
    expected = 20 * np.log10(0.4 * (1 + 0.75 * 0.05 * 0.16) / (0.05 * 0.4**3 / 4))
    assert sfdr_db(samples, TONE) == pytest.approx(expected, abs=1e-3)


def test_held_samples_delay_direction():
    time = np.linspace(0, 1e-6, 1001)
    value = 2e6 * time + 1
    assert np.allclose(held_samples(time, value, [100e-9, 500e-9], 40e-9), [1.28, 2.08])


def test_held_samples_outside_waveform():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="outside"):
        held_samples(time, time, [100e-9, 990e-9], 40e-9)
    with pytest.raises(MeasureError):
        held_samples(time, time, [], 40e-9)
    with pytest.raises(MeasureError):
        held_samples(time, np.where(time > 5e-7, np.nan, time), [100e-9], 40e-9)


def test_falling_edges():
    corners = np.array([0, 50, 51, 100, 101, 150, 151, 200, 201, 250, 251, 300]) * 1e-9
    levels = np.array([1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    time = np.linspace(0, 300e-9, 3001)
    clock = np.interp(time, corners, levels)
    edges = falling_edges(time, clock, 1.2)
    assert np.allclose(edges, [50.5e-9, 150.5e-9, 250.5e-9], rtol=0, atol=1e-15)
    assert np.allclose(crossings(time, clock, 0.6, "rising"), [100.5e-9, 200.5e-9], rtol=0, atol=1e-15)
    assert crossings(time, clock, 0.6, "both").size == 5
    assert np.allclose(rising_edges(time, clock, 1.2), [100.5e-9, 200.5e-9], rtol=0, atol=1e-15)


# LOOP

def two_pole_margin(a0, p1, p2):
    b = p1**2 + p2**2
    c = (1 - a0**2) * p1**2 * p2**2
    wc = np.sqrt((-b + np.sqrt(b * b - 4 * c)) / 2)
    return 180 - np.degrees(np.arctan(wc / p1) + np.arctan(wc / p2)), wc / (2 * np.pi)


@pytest.mark.parametrize("a0, f1, f2, margin", [(1000, 1e3, 0.7e6, 44.9), (1000, 1e3, 1.5e6, 60.1),
                                                (1000, 1e3, 4e6, 76.4)])
def test_phase_margin_two_pole(a0, f1, f2, margin):
    p1, p2 = 2 * np.pi * f1, 2 * np.pi * f2
    freq = np.logspace(0, 9, 9 * 20 + 1)
    s = 2j * np.pi * freq
    result = phase_margin(freq, a0 / ((1 + s / p1) * (1 + s / p2)))
    exact, unity = two_pole_margin(a0, p1, p2)
    assert exact == pytest.approx(margin, abs=0.1)
    assert result.pm_deg == pytest.approx(exact, abs=0.2)
    assert result.unity_hz == pytest.approx(unity, rel=2e-3)
    assert result.dc_sign == 1


def test_phase_margin_positive_feedback_sign():
    freq = np.logspace(0, 9, 181)
    s = 2j * np.pi * freq
    result = phase_margin(freq, -1000 / ((1 + s / 6283) * (1 + s / 1e7)))
    assert result.dc_sign == -1


def test_phase_margin_first_crossing():
    # |T| dips below 1, recovers through a zero, then falls again
    freq = np.logspace(0, 9, 451)
    s = 2j * np.pi * freq
    ratio = 10 * (1 + s / 1e4) ** 2 / ((1 + s / 1e2) * (1 + s / 1e6) ** 3)
    magnitude = np.abs(ratio)
    assert np.count_nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)) == 2
    first = phase_margin(freq, ratio)
    assert first.unity_hz == pytest.approx(1e3 / (2 * np.pi), rel=0.01)


def test_phase_margin_from_spice(tmp_path):
    deck = CASES / "two_pole_loop.sp"
    values = dict(re.findall(r"(\w+)=([\w.]+)", re.search(r"^\.param (.*)$", deck.read_text(), re.M)[1]))
    number = lambda word: float(word.replace("k", "e3").replace("n", "e-9").replace("p", "e-12"))
    a0 = number(values["a0"])
    p1 = 1 / (number(values["r1"]) * number(values["c1"]))
    p2 = 1 / (number(values["r2"]) * number(values["c2"]))
    ngspice(deck, tmp_path)
    data = read_wrdata(tmp_path / "two_pole_loop.txt", ["v(ret)", "v(test)"])
    result = phase_margin(data["frequency"], return_ratio(data["v(ret)"], data["v(test)"]))
    exact, unity = two_pole_margin(a0, p1, p2)
    assert result.pm_deg == pytest.approx(exact, abs=0.2)
    assert result.unity_hz == pytest.approx(unity, rel=2e-3)
    assert result.dc_sign == 1


def test_series_and_shunt_injection_from_spice(tmp_path):
    # The combination in the loop benches, on a loop whose break point is loaded on both sides
    ngspice(CASES / "loaded_loop.sp", tmp_path)
    data = read_wrdata(tmp_path / "loaded_loop.txt", ["ratio"])
    a0, r1, c1, r2, c2, rin = 1000, 1e3, 159.1549e-9, 10e3, 9.947184e-12, 20e3
    s = 2j * np.pi * data["frequency"]
    exact = a0 / (1 + s * r1 * c1) / (1 + s * r2 * c2) * rin / (rin + r2 / (1 + s * r2 * c2))
    assert np.allclose(data["ratio"], exact, rtol=1e-3)
    unloaded = a0 / (1 + s * r1 * c1) / (1 + s * r2 * c2)
    assert abs(data["ratio"][0]) == pytest.approx(a0 * 2 / 3, rel=1e-3)
    assert not np.allclose(data["ratio"], unloaded, rtol=0.1)


def test_phase_margin_failures():
    freq = np.logspace(0, 6, 61)
    s = 2j * np.pi * freq
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(freq[:41], 1000 / (1 + s[:41] / 1e3))
    with pytest.raises(MeasureError, match="lowest frequency"):
        phase_margin(freq, 0.5 / (1 + s / 1e3))
    with pytest.raises(MeasureError):
        phase_margin(freq[:-1], 1000 / (1 + s / 1e3))
    with pytest.raises(MeasureError):
        phase_margin(freq, np.where(freq > 1e3, np.nan, 1000 / (1 + s / 1e3)))
    with pytest.raises(MeasureError):
        phase_margin(freq[::-1], 1000 / (1 + s / 1e3))


# SETTLE

def settling_waveform(taus, edges=(100e-9, 200e-9), levels=(0.5, -0.5), start=-0.5, stop=400e-9):
    time = np.linspace(0, stop, 40001)
    value = np.full_like(time, start)
    previous = start
    for edge, tau, level in zip(edges, taus, levels):
        late = time >= edge
        value[late] = level + (previous - level) * np.exp(-(time[late] - edge) / tau)
        previous = level
    return time, value


def test_settling_error_known():
    time, value = settling_waveform((6e-9, 5e-9))
    expected = 200 * np.exp(-40 / 6) / (1 - 2 * np.exp(-90 / 6))
    assert settling_error_pct(time, value, 100e-9, 190e-9) == pytest.approx(expected, rel=1e-3)
    assert settling_error_pct(time, value, 200e-9, 390e-9) == pytest.approx(200 * np.exp(-8), rel=1e-3)
    assert settling_error_pct(time, value, 100e-9, 190e-9, delay=30e-9) > 3 * expected


def test_worst_settling_both_orders():
    edges, finals = [100e-9, 200e-9], [190e-9, 390e-9]
    time, value = settling_waveform((6e-9, 5e-9))
    worst = worst_settling(time, value, edges, finals)
    assert worst.index == 0 and worst.edge == 100e-9
    assert worst.error_pct == pytest.approx(200 * np.exp(-40 / 6), rel=1e-3)
    time, value = settling_waveform((5e-9, 6e-9))
    worst = worst_settling(time, value, edges, finals)
    assert worst.index == 1 and worst.edge == 200e-9
    assert worst.error_pct == pytest.approx(200 * np.exp(-40 / 6), rel=1e-3)


def test_settling_failures():
    time, value = settling_waveform((6e-9, 5e-9))
    with pytest.raises(MeasureError):
        settling_error_pct(time, value, 100e-9, 130e-9)
    with pytest.raises(MeasureError, match="outside"):
        settling_error_pct(time, value, 100e-9, 500e-9)
    with pytest.raises(MeasureError):
        settling_error_pct(time, np.zeros_like(time), 100e-9, 190e-9)
    with pytest.raises(MeasureError):
        worst_settling(time, value, [100e-9, 200e-9], [190e-9])
    with pytest.raises(MeasureError):
        settling_error_pct(time, np.where(time > 1e-7, np.nan, value), 100e-9, 190e-9)


def wake_waveform(ready_at):
    time = np.linspace(0, 600e-9, 60001)
    ready = np.clip((time - ready_at) / 0.2e-9, 0, 1) * 1.2
    diff = 0.3 * (1 - np.exp(-time / 20e-9))
    return time, ready, diff


EDGES = np.arange(1, 6) * 100e-9


def test_ready_sample_known():
    time, ready, diff = wake_waveform(300.5e-9)
    result = ready_sample(time, ready, diff, EDGES, 0.3, 1.2)
    assert result.index == 2 and result.edge == pytest.approx(300e-9) and result.sample_time == pytest.approx(340e-9)
    assert result.error_pct == pytest.approx(100 * np.exp(-17), rel=1e-3)


def test_ready_sample_late_ready_moves_edge():
    time, ready, diff = wake_waveform(345e-9)
    result = ready_sample(time, ready, diff, EDGES, 0.3, 1.2)
    assert result.index == 3 and result.sample_time == pytest.approx(440e-9)
    assert result.error_pct == pytest.approx(100 * np.exp(-22), rel=1e-3)


def test_ready_sample_failures():
    time, ready, diff = wake_waveform(300.5e-9)
    with pytest.raises(MeasureError, match="never rises"):
        ready_sample(time, np.zeros_like(time), diff, EDGES, 0.3, 1.2)
    with pytest.raises(MeasureError, match="start"):
        ready_sample(time, np.full_like(time, 1.2), diff, EDGES, 0.3, 1.2)
    with pytest.raises(MeasureError, match="after the last"):
        ready_sample(time, ready, diff, EDGES[:2], 0.3, 1.2)
    with pytest.raises(MeasureError):
        ready_sample(time, ready, diff, EDGES, 0.0, 1.2)


# NOISE

def test_integrated_rms_white():
    freq = np.logspace(0, 9, 451)
    assert integrated_rms(freq, np.full(freq.size, 10e-9)) == pytest.approx(10e-9 * np.sqrt(1e9 - 1), rel=1e-9)


def test_integrated_rms_ktc():
    k, temperature, resistance, capacitance = 1.380649e-23, 358.15, 1e3, 1e-12
    freq = np.logspace(0, 14, 14 * 50 + 1)
    density = np.sqrt(4 * k * temperature * resistance) / np.abs(1 + 2j * np.pi * freq * resistance * capacitance)
    assert integrated_rms(freq, density) == pytest.approx(np.sqrt(k * temperature / capacitance), rel=1e-3)
    pole = 1 / (2 * np.pi * resistance * capacitance)
    partial = np.sqrt(4 * k * temperature * resistance * pole * (np.arctan(1e9 / pole) - np.arctan(1 / pole)))
    assert integrated_rms(freq, density, upper=1e9) == pytest.approx(partial, rel=1e-3)


def test_integrated_rms_failures():
    freq = np.logspace(0, 9, 10)
    with pytest.raises(MeasureError):
        integrated_rms(freq, np.full(9, 1e-9))
    with pytest.raises(MeasureError):
        integrated_rms(freq, np.where(freq > 1e5, np.nan, 1e-9))
    with pytest.raises(MeasureError):
        integrated_rms(freq, np.full(10, -1e-9))
    with pytest.raises(MeasureError):
        integrated_rms(freq[::-1], np.full(10, 1e-9))
    with pytest.raises(MeasureError):
        integrated_rms(freq, np.full(10, 1e-9), upper=1e10)


def test_root_sum_square():
    assert root_sum_square(73e-6, 85e-6, 125e-6, 25e-6) == pytest.approx(170.0e-6, rel=5e-3)
    assert root_sum_square(3.0, 4.0) == 5.0
    with pytest.raises(MeasureError):
        root_sum_square(3.0, -4.0)
    with pytest.raises(MeasureError):
        root_sum_square(3.0, float("nan"))


# DEVICE TABLE

def device_table():
    import importlib.util
    spec = importlib.util.spec_from_file_location("device_table", ROOT / "scripts" / "device_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_device_threshold_known():
    table = device_table()
    vgs = np.arange(0, 1.501, 1e-3)
    # 80 mV a decade, 1 uA at 0.5 V, 1 mA at most
    current = np.minimum(1e-6 * 10 ** ((vgs - 0.5) / 0.08), 1e-3)
    assert table.threshold(vgs, current, 1e-7) == pytest.approx(0.42, abs=1e-9)
    assert table.threshold(-vgs, -current, 1e-5) == pytest.approx(0.58, abs=1e-9)
    with pytest.raises(table.TableError):
        table.threshold(vgs, current, 2e-3)
    with pytest.raises(table.TableError):
        table.threshold(vgs, current, 1e-13)


def test_device_table_fails_without_models(tmp_path):
    init = tmp_path / "spiceinit"
    init.write_text("set num_threads=1\n")
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "device_table.py"), "--spiceinit", str(init),
                          "--output", str(tmp_path / "devices.rst"), "--jobs", "1"],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 1 and "ngspice failed" in run.stderr
    assert not (tmp_path / "devices.rst").exists()


# STRESS

from measure.stress import largest_voltage


def test_largest_voltage_finds_the_pair_and_the_peak():
    time = np.linspace(0, 1, 11)
    nets = {"a": 0.5 + 0 * time, "g": 0.5 + 1.2 * time, "s": 0 * time, "d": 0.1 * time}
    volts, device, pair = largest_voltage(nets, {"MA": ("d", "g", "s", "vss")})
    assert volts == pytest.approx(1.7)
    assert device == "MA" and pair == ("g", "s")


def test_largest_voltage_picks_the_worst_in_either_order():
    ramp = np.linspace(0, 1, 5)
    nets = {"x": 1.4 * ramp, "y": 0.3 * ramp, "z": 0 * ramp}
    first = largest_voltage(nets, {"M1": ("x", "z"), "M2": ("y", "z")})
    second = largest_voltage(nets, {"M2": ("y", "z"), "M1": ("x", "z")})
    assert first[0] == second[0] == pytest.approx(1.4)
    assert first[1] == second[1] == "M1"


def test_largest_voltage_fails_on_a_missing_net():
    with pytest.raises(MeasureError):
        largest_voltage({"x": np.ones(3)}, {"M1": ("x", "gate")})


def test_largest_voltage_fails_on_nan():
    with pytest.raises(MeasureError):
        largest_voltage({"x": np.array([0.0, np.nan]), "y": np.zeros(2)}, {"M1": ("x", "y")})


# OUTPUT COMMON MODE AND SLEWING

from measure.settle import common_mode_error, slewing_time


def test_common_mode_error_known_sign_and_mean():
    time = np.linspace(0, 100e-9, 101)
    positive, negative, reference = 0.7 + 0 * time, 0.4 + 0 * time, 0.6 + 0 * time
    assert common_mode_error(time, positive, negative, reference, 50e-9) == pytest.approx(-0.05)
    assert common_mode_error(time, negative, positive, reference, 50e-9) == pytest.approx(-0.05)
    assert common_mode_error(time, positive + 0.2, negative, reference, 50e-9) == pytest.approx(0.05)


def test_common_mode_error_reads_at_its_time():
    time = np.linspace(0, 100e-9, 101)
    drift = 0.6 + time / 100e-9 * 0.1
    assert common_mode_error(time, drift, drift, 0.6 + 0 * time, 40e-9) == pytest.approx(0.04)


def test_common_mode_error_failures():
    time = np.linspace(0, 100e-9, 101)
    flat = 0.6 + 0 * time
    with pytest.raises(MeasureError):
        common_mode_error(time, flat, flat, flat, 120e-9)
    with pytest.raises(MeasureError):
        common_mode_error(time, flat[:50], flat, flat, 40e-9)
    with pytest.raises(MeasureError):
        common_mode_error(time, np.where(time > 50e-9, np.nan, flat), flat, flat, 40e-9)


def step_waveform(height, tau=5e-9):
    time = np.linspace(0, 500e-9, 50001)
    edge = 100e-9
    diff = np.where(time < edge, 0.0, height * (1 - np.exp(-(time - edge) / tau)))
    return time, diff, edge


def test_slewing_time_known_in_both_directions():
    for height in (1.0, -1.0):
        time, diff, edge = step_waveform(height)
        assert slewing_time(time, diff, edge, diff[-1]) == pytest.approx(5e-9 * np.log(10), rel=1e-3)


def test_slewing_time_takes_the_first_crossing_of_a_ringing_step():
    from scipy.optimize import brentq

    time = np.linspace(0, 500e-9, 50001)
    edge, tau, omega = 100e-9, 20e-9, 2 * np.pi * 50e6

    def response(t):
        return np.where(t < edge, 0.0, 1 - np.exp(-(t - edge) / tau) * np.cos(omega * (t - edge)))

    first = brentq(lambda t: float(response(t)) - 0.9, edge, edge + 5e-9)
    assert slewing_time(time, response(time), edge, 1.0) == pytest.approx(first - edge, rel=1e-3)


def test_slewing_time_failures():
    time, diff, edge = step_waveform(1.0, tau=50e-9)
    with pytest.raises(MeasureError, match="never reaches"):
        slewing_time(time, diff, edge, diff[-1])
    with pytest.raises(MeasureError, match="zero"):
        slewing_time(time, 0 * time, edge, 0.0)
    with pytest.raises(MeasureError):
        slewing_time(time, diff, 480e-9, diff[-1])


# BIAS RAMP

from measure.ramp import largest_excursion, ramp_tracking


def ramp_waveforms(lag):
    time = np.linspace(0, 300e-9, 30001)
    release, run = 50e-9, 250e-9
    source = np.where(time < release, 0.0, 0.5 * (1 - np.exp(-(time - release) / 10e-9)))
    follower = np.interp(time - lag, time, source)
    return time, source, follower, release, run


def test_ramp_tracking_known():
    time, source, follower, release, run = ramp_waveforms(2e-9)
    result = ramp_tracking(time, source, follower, release, run)
    risen = release + 10e-9 * np.log(10)
    assert result.risen == pytest.approx(risen, rel=1e-3)
    # the largest gap of a lagging exponential is at the start of the window
    expected = 0.5 * np.exp(-(risen - release) / 10e-9) * (np.exp(2e-9 / 10e-9) - 1)
    assert result.largest == pytest.approx(expected, rel=1e-2)
    late = 0.5 * np.exp(-(risen + 20e-9 - release) / 10e-9) * (np.exp(2e-9 / 10e-9) - 1)
    assert result.late == pytest.approx(late, rel=2e-2)
    assert result.late < result.largest


def test_ramp_tracking_either_order_gives_the_same_gap():
    time, source, follower, release, run = ramp_waveforms(2e-9)
    lead = 2 * source - follower
    assert ramp_tracking(time, source, lead, release, run).largest == pytest.approx(
        ramp_tracking(time, source, follower, release, run).largest, rel=1e-6)


def test_ramp_tracking_failures():
    time, source, follower, release, run = ramp_waveforms(2e-9)
    with pytest.raises(MeasureError, match="never rises"):
        ramp_tracking(time, 0 * time, follower, release, run)
    with pytest.raises(MeasureError, match="no point"):
        ramp_tracking(time, source, follower, release, release + 25e-9)
    with pytest.raises(MeasureError, match="not after"):
        ramp_tracking(time, source, follower, run, release)
    with pytest.raises(MeasureError):
        ramp_tracking(time, source, follower[:-1], release, run)


def test_largest_excursion_picks_either_output():
    time = np.linspace(0, 100e-9, 1001)
    reference = 0.6 + 0 * time
    bump = 0.6 + 0.2 * np.exp(-((time - 50e-9) / 5e-9) ** 2)
    dip = 0.6 - 0.1 * np.exp(-((time - 30e-9) / 5e-9) ** 2)
    assert largest_excursion(time, bump, dip, reference, 0, 100e-9) == pytest.approx(0.2, rel=1e-3)
    assert largest_excursion(time, dip, bump, reference, 0, 100e-9) == pytest.approx(0.2, rel=1e-3)
    assert largest_excursion(time, bump, dip, reference, 0, 40e-9) == pytest.approx(0.1, rel=1e-2)


def test_largest_excursion_failures():
    time = np.linspace(0, 100e-9, 101)
    flat = 0.6 + 0 * time
    with pytest.raises(MeasureError):
        largest_excursion(time, flat, flat, flat, 0, 200e-9)
    with pytest.raises(MeasureError):
        largest_excursion(time, flat, flat[:10], flat, 0, 50e-9)


# CMFB CAPACITORS

from measure.cmfb import capacitor_change


def cmfb_plates(**steps):
    """Plates at rest, each net in steps moving by its value at 100 ns."""
    time = np.linspace(0, 200e-9, 201)
    rest = {"outp": 0.6, "outn": 0.6, "sense": 0.58, "ap": 0.6, "bp": 0.58, "an": 0.6, "bn": 0.58}
    return time, {net: level + steps.get(net, 0.0) * (time >= 100e-9) for net, level in rest.items()}


def test_capacitor_change_known_sign_and_plate():
    time, nets = cmfb_plates(sense=0.03, ap=0.01)
    change = capacitor_change(time, nets, 50e-9, 150e-9)
    assert change.volts == pytest.approx(-0.03) and change.capacitor == "C1"
    time, nets = cmfb_plates(bn=-0.02)
    assert capacitor_change(time, nets, 50e-9, 150e-9) == (pytest.approx(0.02), "C5")


def test_capacitor_change_picks_the_largest_in_either_order():
    time, nets = cmfb_plates(ap=-0.02, an=0.05)
    assert capacitor_change(time, nets, 50e-9, 150e-9) == (pytest.approx(0.05), "C5")
    time, nets = cmfb_plates(ap=0.05, an=-0.02)
    assert capacitor_change(time, nets, 50e-9, 150e-9) == (pytest.approx(0.05), "C4")
    time, nets = cmfb_plates(ap=0.02, an=-0.05)
    assert capacitor_change(time, nets, 50e-9, 150e-9) == (pytest.approx(-0.05), "C5")


def test_capacitor_change_reads_at_its_two_times():
    time, nets = cmfb_plates(outp=0.04)
    assert capacitor_change(time, nets, 110e-9, 190e-9).volts == pytest.approx(0.0, abs=1e-12)
    assert capacitor_change(time, nets, 10e-9, 90e-9).volts == pytest.approx(0.0, abs=1e-12)
    nets["outp"] = nets["outp"] + 0.1 * np.exp(-((time - 50e-9) / 5e-9) ** 2)
    assert capacitor_change(time, nets, 10e-9, 150e-9).volts == pytest.approx(0.04, rel=1e-6)


def test_capacitor_change_failures():
    time, nets = cmfb_plates(sense=0.03)
    with pytest.raises(MeasureError, match="not after"):
        capacitor_change(time, nets, 150e-9, 50e-9)
    with pytest.raises(MeasureError):
        capacitor_change(time, nets, 50e-9, 250e-9)
    with pytest.raises(MeasureError, match="bn"):
        capacitor_change(time, {net: wave for net, wave in nets.items() if net != "bn"}, 50e-9, 150e-9)
    with pytest.raises(MeasureError):
        capacitor_change(time, {**nets, "ap": np.where(time > 120e-9, np.nan, nets["ap"])}, 50e-9, 150e-9)
    with pytest.raises(MeasureError):
        capacitor_change(time, {**nets, "outn": nets["outn"][:100]}, 50e-9, 150e-9)


# CORE CURRENT AGAINST THE TRANSIENT
from measure.loop import relative_change


def test_relative_change_sign_and_size():
    assert relative_change(105.0, 100.0) == pytest.approx(0.05)
    assert relative_change(100.0, 105.0) == pytest.approx(-5 / 105)
    assert relative_change(200.0, 100.0) == pytest.approx(1.0)


@pytest.mark.parametrize("operating, settled", [(float("nan"), 1.0), (1.0, float("inf")), (0.0, 1.0), (1.0, -1.0)])
def test_relative_change_refuses_bad_values(operating, settled):
    with pytest.raises(MeasureError):
        relative_change(operating, settled)


# EDGES FLAGGED READY
from measure.spectrum import flagged_edges, readable_edges


def test_flagged_edges_pick_ready_read_points():
    time = np.linspace(0, 300e-9, 3001)
    clock = np.where((time % 100e-9) < 50e-9, 1.2, 0.0)
    ready = np.where(time > 160e-9, 1.2, 0.0)
    assert np.allclose(readable_edges(time, clock, 1.2, 40e-9), [50e-9, 150e-9, 250e-9], atol=0.2e-9)
    assert np.allclose(flagged_edges(time, clock, ready, 1.2, 40e-9), [150e-9, 250e-9], atol=0.2e-9)
    assert flagged_edges(time, clock, 1.2 - ready, 1.2, 40e-9).size == 1
    assert readable_edges(time, clock, 1.2, 60e-9).size == 2


def test_flagged_edges_refuse_garbled_ready():
    time = np.linspace(0, 300e-9, 3001)
    clock = np.where((time % 100e-9) < 50e-9, 1.2, 0.0)
    with pytest.raises(MeasureError):
        flagged_edges(time, clock, np.full_like(time, np.nan), 1.2, 40e-9)
