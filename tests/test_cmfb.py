import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.sensing import sensing, settled_levels
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "cmfb_alone_post.py"


def samples(settings, gain=0.9, offset=-0.9e-3, shifts=None, retained=0.85, counts=80, noise=2e-6):
    """One sample a period of a sensed level that settles geometrically to each setting's target."""
    shifts = shifts or {}
    random = np.random.default_rng(7)
    common, difference, sensed = [], [], []
    level = 0.0
    for cm, d in settings:
        target = offset + gain * cm + shifts.get(d, 0.0)
        for _ in range(counts):
            level = target + retained * (level - target)
            common.append(cm)
            difference.append(d)
            sensed.append(level + noise * random.uniform(-1, 1))
    return np.array(common), np.array(difference), np.array(sensed)


BENCH = [(0.0, 0.0), (0.0, 0.5), (0.0, -0.5), (0.1, 0.0), (-0.1, 0.0)]


# KNOWN ANSWERS

def test_known_gain_offset_and_shift():
    levels = settled_levels(*samples(BENCH, shifts={0.5: 0.1e-3, -0.5: -0.3e-3}))
    assert [s.difference for s in levels] == [0.0, 0.5, -0.5, 0.0, 0.0]
    figures = sensing(levels)
    assert figures.gain == pytest.approx(0.9, abs=2e-4)
    assert figures.offset == pytest.approx(-0.9e-3, abs=3e-6)
    assert figures.shift == pytest.approx(-0.3e-3, abs=3e-6)
    assert figures.shift_difference == -0.5


def test_worst_shift_in_both_orders():
    swapped = sensing(settled_levels(*samples(BENCH, shifts={0.5: -0.3e-3, -0.5: 0.1e-3})))
    assert swapped.shift == pytest.approx(-0.3e-3, abs=3e-6) and swapped.shift_difference == 0.5
    order = [BENCH[0], BENCH[2], BENCH[1], BENCH[4], BENCH[3]]
    reordered = sensing(settled_levels(*samples(order, shifts={0.5: 0.1e-3, -0.5: 0.4e-3})))
    assert reordered.shift == pytest.approx(0.4e-3, abs=3e-6) and reordered.shift_difference == -0.5
    positive = sensing(settled_levels(*samples(order, shifts={0.5: 0.4e-3, -0.5: 0.1e-3})))
    assert positive.shift == pytest.approx(0.4e-3, abs=3e-6) and positive.shift_difference == 0.5


def test_gain_sign_and_size():
    assert sensing(settled_levels(*samples(BENCH, gain=-0.45))).gain == pytest.approx(-0.45, abs=2e-4)
    assert sensing(settled_levels(*samples(BENCH, gain=1.8))).gain == pytest.approx(1.8, abs=2e-4)


# SETTLING

def test_unsettled_setting_fails():
    with pytest.raises(MeasureError, match="not settled"):
        settled_levels(*samples(BENCH, retained=0.97))


def test_short_setting_fails():
    with pytest.raises(MeasureError, match="samples"):
        settled_levels(*samples(BENCH, counts=12))


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("settings, message", [
    ([(0.0, 0.5), (0.0, -0.5), (0.1, 0.0), (-0.1, 0.0)], "neither"),
    ([(0.0, 0.0), (0.0, 0.5), (0.0, -0.5)], "two common modes"),
    ([(0.0, 0.0), (0.0, 0.5), (0.1, 0.0), (-0.1, 0.0)], "both signs"),
])
def test_missing_settings_fail(settings, message):
    with pytest.raises(MeasureError, match=message):
        sensing(settled_levels(*samples(settings)))


def test_garbled_samples_fail():
    common, difference, sensed = samples(BENCH)
    sensed[30] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        settled_levels(common, difference, sensed)
    with pytest.raises(MeasureError, match="one length"):
        settled_levels(common[:-1], difference, sensed)


# POST SCRIPT

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment, timeout=60)


def test_post_prints_the_figures(tmp_path):
    common, difference, sensed = samples(BENCH, shifts={0.5: 0.1e-3, -0.5: -0.3e-3})
    time = 99.5e-9 + 100e-9 * np.arange(common.size)
    names = ["time", "sensed", "common", "difference"]
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in zip(time, sensed, common, difference)]
    (tmp_path / "cmfb_alone.txt").write_text("\n".join(lines) + "\n")
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(figures["sense_shift_mv"]) == pytest.approx(0.3, abs=0.005)
    assert float(figures["sense_shift_signed_mv"]) == pytest.approx(-0.3, abs=0.005)
    assert float(figures["sense_gain"]) == pytest.approx(0.9, abs=2e-4)


def test_post_fails_on_a_garbled_or_missing_file(tmp_path):
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "cmfb_alone.txt").write_text((CASES / "cmfb_alone_garbled.txt").read_text())
    run = run_post(tmp_path)
    assert run.returncode != 0 and "not numeric" in run.stderr
