import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))

import plot_loop
import plot_spectrum
import plot_step
import plot_topology
import plot_wake
from measure.settle import settling_error_pct
from measure.spectrum import sfdr_db
from measure.waveform import MeasureError

VDD = 1.2
PERIOD = 100e-9


def write_wrdata(path, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<15} " for name in columns)]
    lines += [" " + "".join(f"{value:.12e}  " for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_text(path, text):
    path.write_text(text)
    return path


def clock(time, falls):
    """High before each fall, low for 50 ns after it."""
    low = np.zeros_like(time, dtype=bool)
    for fall in falls:
        low |= (time >= fall) & (time < fall + PERIOD / 2)
    return np.where(low, 0.0, VDD)


# SETTLING

def step_file(path, last, end):
    time = np.arange(0, end, 0.1e-9)
    falls = np.arange(50e-9, last + 1e-12, PERIOD)
    settled = np.where(time > last, 1 - np.exp(-(time - last) / 5e-9), 0.0)
    columns = {"time": time, "v(outp)": 0.6 + settled / 2, "v(outn)": 0.6 - settled / 2,
               "v(clk)": clock(time, falls), "v(ready)": np.where(time > 300e-9, VDD, 0.0)}
    return write_wrdata(path, columns)


def test_settling_curve_known_answer(tmp_path):
    path = step_file(tmp_path / "step.txt", 550e-9, 950e-9)
    edge, time, diff = plot_step.last_step(path, VDD)
    assert edge == pytest.approx(550e-9, abs=0.2e-9)
    since, error = plot_step.settling_curve(time, diff, edge, time[-1])
    assert since[0] >= 0 and since[-1] == pytest.approx(60e-9, abs=0.2e-9)
    at_delay = np.interp(40e-9, since, error)
    assert at_delay == pytest.approx(-100 * np.exp(-8), rel=0.05)
    assert abs(at_delay) == pytest.approx(settling_error_pct(time, diff, edge, time[-1]), rel=1e-3)


def test_settling_short_last_hold_fails(tmp_path):
    path = step_file(tmp_path / "step.txt", 550e-9, 700e-9)
    with pytest.raises(MeasureError, match="400 ns"):
        plot_step.last_step(path, VDD)


def test_corner_vdd():
    limits = ROOT / "signoff" / "gensa.limits.toml"
    assert plot_step.corner_vdd("slow_cold", limits) == 1.08
    assert plot_step.corner_vdd("fast_hot", limits) == 1.32
    with pytest.raises(MeasureError, match="nokit"):
        plot_step.corner_vdd("nokit", limits)


# SPECTRUM

def test_spectrum_takes_the_last_64_ready_samples(tmp_path):
    periods = 72
    falls = 50e-9 + PERIOD * np.arange(periods)
    index = np.arange(64)
    record = 0.4 * np.sin(2 * np.pi * 31 * index / 64 + 0.3) + 0.4e-3 * np.sin(2 * np.pi * 5 * index / 64)
    held = np.concatenate([np.full(periods - 64, 0.3), record])
    time = np.arange(0, falls[-1] + 60e-9, 0.5e-9)
    which = np.clip(np.searchsorted(falls, time, side="right") - 1, 0, periods - 1)
    columns = {"time": time, "v(outp)": 0.6 + held[which] / 2, "v(outn)": 0.6 - held[which] / 2,
               "v(clk)": clock(time, falls), "v(ready)": np.where(time > 400e-9, VDD, 0.0)}
    edges, samples = plot_spectrum.record(write_wrdata(tmp_path / "sfdr.txt", columns), VDD)
    assert edges.size == 64 and edges[-1] == pytest.approx(falls[-1], abs=0.5e-9)
    assert np.allclose(samples, record, atol=1e-6)
    assert sfdr_db(samples, 31) == pytest.approx(60, abs=0.1)


def test_harmonics_fold_into_their_bins():
    assert [plot_spectrum.folded_bin(harmonic) for harmonic in (2, 3, 9)] == [2, 29, 23]


# LOOP

def test_loop_rejects_another_start_frequency(tmp_path):
    frequency = np.logspace(3, 9, 61)
    ratio = 1e3 / (1 + 1j * frequency / 1e5)
    path = write_wrdata(tmp_path / "loop_dm.txt", {"frequency": frequency, "dm": ratio.real, "dm ": ratio.imag})
    with pytest.raises(MeasureError, match="10 kHz|1e\\+04"):
        plot_loop.loop_ratio(path)


# WAKE

def test_wake_events(tmp_path):
    time = np.arange(0, 800e-9, 0.2e-9)
    falls = np.arange(50e-9, 800e-9, PERIOD)
    held = np.where(time > 350e-9, 0.4, 0.0)
    columns = {"time": time, "v(outp)": 0.6 + held / 2, "v(outn)": 0.6 - held / 2, "v(vcm)": np.full_like(time, 0.6),
               "v(clk)": clock(time, falls), "v(pd)": np.where(time < 51e-9, VDD, 0.0),
               "v(ready)": np.where(time > 395e-9, VDD, 0.0), "v(xdut.xcore.xota.n1p)": np.full_like(time, 0.45),
               "v(xdut.xcore.xota.n1n)": np.full_like(time, 0.45), "v(xdut.xcore.xota.s)": np.full_like(time, 0.47),
               "v(xdut.xcore.xota.g)": np.full_like(time, 0.07), "v(xdut.run)": np.where(time > 300e-9, VDD, 0.0)}
    path = write_wrdata(tmp_path / "wake_51n", columns)
    data = plot_wake.read_wrdata(path, plot_wake.NAMES)
    release, run, first = plot_wake.events(data, VDD, path)
    assert release == pytest.approx(51e-9, abs=0.2e-9)
    assert run == pytest.approx(300e-9, abs=0.2e-9)
    assert first.edge == pytest.approx(450e-9, abs=0.2e-9)
    columns["v(pd)"] = np.where((time < 51e-9) | ((time > 100e-9) & (time < 120e-9)), VDD, 0.0)
    path = write_wrdata(tmp_path / "wake_twice", columns)
    with pytest.raises(MeasureError, match="2 times"):
        plot_wake.events(plot_wake.read_wrdata(path, plot_wake.NAMES), VDD, path)


# TOPOLOGY

def drawn_devices():
    figure, axis = plt.subplots()
    drawn = plot_topology.draw(axis)
    plt.close(figure)
    return drawn


def test_topology_matches_the_netlist():
    devices = plot_topology.netlist_devices(ROOT / "cells" / "ota_core.cir")
    assert len(devices) == 39
    assert plot_topology.mismatches(drawn_devices(), devices) == []


def test_topology_catches_a_swapped_gate(tmp_path):
    text = (ROOT / "cells" / "ota_core.cir").read_text()
    swapped = text.replace("M19 n1p n1n vss vss", "M19 n1p n1p vss vss")
    assert swapped != text
    devices = plot_topology.netlist_devices(write_text(tmp_path / "ota_core.cir", swapped))
    assert plot_topology.mismatches(drawn_devices(), devices) == [
        "M19 is drawn on n1p n1n vss vss, the netlist has n1p n1p vss vss"]
    extra = text.replace(".ends", "M32 g pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends")
    devices = plot_topology.netlist_devices(write_text(tmp_path / "extra.cir", extra))
    assert plot_topology.mismatches(drawn_devices(), devices) == ["M32 is in the netlist but not drawn"]


# BAD INPUTS

@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt"])
@pytest.mark.parametrize("script, arguments", [
    ("plot_step.py", ["OUT", "typical=DATA", "--title", "t"]),
    ("plot_loop.py", ["DATA", "OUT", "--title", "t"]),
    ("plot_spectrum.py", ["DATA", "OUT", "--corner", "typical", "--title", "t"]),
    ("plot_wake.py", ["DATA", "OUT", "--corner", "typical", "--title", "t"]),
    ("plot_topology.py", ["DATA", "OUT", "--title", "t"]),
])
def test_bad_input_fails(tmp_path, script, arguments, name):
    output = tmp_path / "plot.png"
    command = [argument.replace("DATA", str(CASES / name)).replace("OUT", str(output)) for argument in arguments]
    run = subprocess.run([sys.executable, str(SCRIPTS / script), *command], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert script.removesuffix(".py") in run.stderr and name in run.stderr
    assert "Traceback" not in run.stderr
    assert not output.exists()


# DRAWN BLOCKS SIDE BY SIDE
import klayout.db as kdb
import plot_layouts


def write_block(path, name, width, height):
    """A GDS with one top cell holding one Metal1 box of the given size, at an offset origin."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(kdb.DBox(5.0, -3.0, 5.0 + width, -3.0 + height))
    layout.write(str(path))
    return path


def test_layouts_in_a_row_at_one_scale(tmp_path):
    wide = write_block(tmp_path / "wide.gds", "wide", 100.0, 40.0)
    narrow = write_block(tmp_path / "narrow.gds", "narrow", 10.0, 60.0)
    layout = plot_layouts.side_by_side([wide, narrow])
    boxes = [instance.dbbox() for instance in layout.top_cell().each_inst()]
    assert [round(box.width(), 3) for box in boxes] == [100.0, 10.0]
    assert [round(box.height(), 3) for box in boxes] == [40.0, 60.0]
    assert all(abs(box.bottom) < 1e-6 for box in boxes)
    assert boxes[0].left == pytest.approx(0.0)
    assert boxes[1].left == pytest.approx(100.0 + plot_layouts.GAP_UM)
    swapped = plot_layouts.side_by_side([narrow, wide])
    reversed_boxes = [instance.dbbox() for instance in swapped.top_cell().each_inst()]
    assert reversed_boxes[1].left == pytest.approx(plot_layouts.LABEL_UM + plot_layouts.GAP_UM)


def test_layouts_refuse_missing_and_empty(tmp_path):
    with pytest.raises(SystemExit):
        plot_layouts.side_by_side([tmp_path / "missing.gds"])
    layout = kdb.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(SystemExit):
        plot_layouts.side_by_side([tmp_path / "empty.gds"])
