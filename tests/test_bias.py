import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.bias import divider_shifts, mirror_errors
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "bias_alone_post.py"
NOMINAL = 3e-6


def currents(errors):
    """Mirrored current of each mode whose error against its share is the given percentage."""
    shares = {"double": 2.0, "nominal": 1.0, "half": 0.5, "quarter": 0.25}
    return {mode: NOMINAL * share * (1 + errors.get(mode, 0.0) / 100) for mode, share in shares.items()}


# KNOWN ANSWERS

def test_known_mirror_errors():
    worst = mirror_errors(currents({"double": 2.0, "half": -3.0, "quarter": 4.5}))
    assert worst.each["nominal"] == 0.0
    assert worst.each["double"] == pytest.approx(2.0, abs=1e-9)
    assert worst.each["half"] == pytest.approx(-3.0, abs=1e-9)
    assert worst.mode == "quarter" and worst.value == pytest.approx(4.5, abs=1e-9)


def test_mode_at_the_wrong_share():
    # 20 MS/s carrying the 10 MS/s current is 50 % short; 2.5 MS/s at half the current is 100 % over
    flat = currents({})
    flat["double"] = NOMINAL
    assert mirror_errors(flat).value == pytest.approx(-50.0)
    swapped = currents({})
    swapped["quarter"] = NOMINAL / 2
    assert mirror_errors(swapped).value == pytest.approx(100.0)


def test_known_divider_shifts():
    worst = divider_shifts({"nominal": 0.360, "double": 0.3601, "half": 0.3635, "quarter": 0.3552})
    assert worst.each["half"] == pytest.approx(3.5e-3)
    assert worst.mode == "quarter" and worst.value == pytest.approx(-4.8e-3)


# THE WORST IN BOTH ORDERS

@pytest.mark.parametrize("errors, mode, value", [
    ({"double": 4.0, "half": -6.0}, "half", -6.0),
    ({"double": -6.0, "half": 4.0}, "double", -6.0),
    ({"half": 1.0, "quarter": 7.0}, "quarter", 7.0),
    ({"half": 7.0, "quarter": 1.0}, "half", 7.0),
])
def test_worst_mirror_error_in_both_orders(errors, mode, value):
    worst = mirror_errors(currents(errors))
    assert worst.mode == mode and worst.value == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("levels, mode, value", [
    ({"double": 0.402, "half": 0.397}, "half", -3e-3),
    ({"double": 0.397, "half": 0.402}, "double", -3e-3),
    ({"half": 0.401, "quarter": 0.404}, "quarter", 4e-3),
    ({"half": 0.404, "quarter": 0.401}, "half", 4e-3),
])
def test_worst_divider_shift_in_both_orders(levels, mode, value):
    worst = divider_shifts({"nominal": 0.400, "double": 0.400, "half": 0.400, "quarter": 0.400} | levels)
    assert worst.mode == mode and worst.value == pytest.approx(value, abs=1e-12)


# MISSING OR GARBLED INPUT

def test_missing_mode_fails():
    values = currents({})
    del values["half"]
    with pytest.raises(MeasureError, match="half"):
        mirror_errors(values)
    with pytest.raises(MeasureError, match="quarter"):
        divider_shifts({"nominal": 0.4, "double": 0.4, "half": 0.4})


@pytest.mark.parametrize("value, message", [
    (np.nan, "NaN"),
    (np.inf, "NaN"),
    (-1e-6, "not positive"),
    (0.0, "not positive"),
    (np.array([1e-6, 2e-6]), "2 values"),
])
def test_garbled_current_fails(value, message):
    values = currents({})
    values["quarter"] = value
    with pytest.raises(MeasureError, match=message):
        mirror_errors(values)


# POST SCRIPT

def write(folder, vdd=1.2, errors=None, levels=None):
    values = currents(errors or {})
    levels = {"nominal": 0.36, "double": 0.36, "half": 0.36, "quarter": 0.36} | (levels or {})
    names = ["v-sweep", "v(vdd)"] + [f"unit_{mode}" for mode in values] + [f"v(vcmin_{mode})" for mode in levels]
    row = [0.0, vdd] + list(values.values()) + list(levels.values())
    text = " " + " ".join(f"{name:<17}" for name in names) + "\n"
    text += " " + " ".join(f"{value: .10e}" for value in row) + "\n"
    (folder / "bias_alone.txt").write_text(text)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment, timeout=60)


def figures(run):
    return {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines() if " = " in line)}


def test_post_prints_the_figures(tmp_path):
    write(tmp_path, errors={"double": 2.0, "quarter": -3.5}, levels={"half": 0.3625, "quarter": 0.3581})
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    found = figures(run)
    assert found["mirror_ratio_error_pct"] == pytest.approx(3.5, abs=1e-3)
    assert found["mirror_ratio_error_signed_pct"] == pytest.approx(-3.5, abs=1e-3)
    assert found["vcmin_shift_mv"] == pytest.approx(2.5, abs=1e-3)
    assert found["vcmin_shift_signed_mv"] == pytest.approx(2.5, abs=1e-3)
    assert found["vcmin_offset_mv"] == pytest.approx(0.0, abs=1e-3)


def test_post_fails_on_a_garbled_missing_or_long_file(tmp_path):
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "bias_alone.txt").write_text((CASES / "bias_alone_garbled.txt").read_text())
    run = run_post(tmp_path)
    assert run.returncode != 0 and "not numeric" in run.stderr
    write(tmp_path)
    lines = (tmp_path / "bias_alone.txt").read_text().splitlines()
    (tmp_path / "bias_alone.txt").write_text("\n".join(lines + lines[1:]) + "\n")
    run = run_post(tmp_path)
    assert run.returncode != 0 and "one operating point" in run.stderr
    header = lines[0].replace("unit_half        ", "unit_other       ")
    (tmp_path / "bias_alone.txt").write_text("\n".join([header] + lines[1:]) + "\n")
    run = run_post(tmp_path)
    assert run.returncode != 0 and "missing" in run.stderr
