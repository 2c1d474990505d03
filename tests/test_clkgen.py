import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.phases import non_overlap, paired_delays
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "clkgen_alone_post.py"

VDD = 1.2
PERIOD = 50e-9
START = PERIOD
LIMIT = PERIOD / 4
NS = 1e-9
TIME = np.arange(0, 140e-9, 5e-12)


def phase(highs, edge=0.1e-9):
    """A clock high over each (rise, fall), in ns, with linear edges that cross vdd/2 at those times."""
    value = np.zeros_like(TIME)
    for rise, fall in highs:
        value += np.clip((TIME - (rise * NS - edge / 2)) / edge, 0, 1)
        value -= np.clip((TIME - (fall * NS - edge / 2)) / edge, 0, 1)
    return VDD * value


def periodic(rise, fall, changes=None):
    """One (rise, fall) in each of three periods, k = 0 to 2, changed where changes[k] says.

    A fall before its rise is the next period's: the clock starts high and stays high across each period's end.
    """
    changes = changes or {}
    highs = [(-1.0, fall)] if fall < rise else []
    for k in range(3):
        r, f = changes.get(k, (rise, fall))
        highs.append((k * 50 + r, (k + 1 if f < r else k) * 50 + f))
    return highs


def phases(ph1=(5.8, 30.6), ph1e=(5.7, 30.3), ph2=(31.0, 5.25)):
    """ph1, ph1e and ph2 as at the bench, each (rise, fall) or (rise, fall, changes): ph2 high while clk is low."""
    return {"ph1": phase(periodic(*ph1)), "ph1e": phase(periodic(*ph1e)), "ph2": phase(periodic(*ph2))}


def measure(waves):
    return {name: value / NS for name, value in non_overlap(TIME, waves, VDD / 2, START, LIMIT, 2).items()}


# KNOWN ANSWERS

def test_known_gaps_and_lead():
    found = measure(phases())
    assert found["ph1_to_ph2"] == pytest.approx(0.4, abs=1e-3)
    assert found["ph1e_to_ph2"] == pytest.approx(0.7, abs=1e-3)
    assert found["ph2_to_ph1"] == pytest.approx(0.55, abs=1e-3)
    assert found["ph2_to_ph1e"] == pytest.approx(0.45, abs=1e-3)
    assert found["ph1e_lead"] == pytest.approx(0.3, abs=1e-3)


def test_paired_delay_is_follower_minus_reference():
    ph1, ph2 = phases()["ph1"], phases()["ph2"]
    delays = paired_delays(TIME, ph1, "falling", ph2, "rising", VDD / 2, START, LIMIT) / NS
    assert delays == pytest.approx([0.4, 0.4], abs=1e-3)
    # the same pair read the other way round has the opposite sign
    back = paired_delays(TIME, ph2, "rising", ph1, "falling", VDD / 2, START, LIMIT) / NS
    assert back == pytest.approx([-0.4, -0.4], abs=1e-3)


# THE SMALLEST OF UNEQUAL GAPS, IN BOTH ORDERS

@pytest.mark.parametrize("first, second", [(0.4, 0.2), (0.2, 0.4)])
def test_smallest_gap_over_periods(first, second):
    # ph2 rises first-second ns after ph1 falls in the second and third periods
    waves = phases(ph2=(31.0, 5.25, {1: (30.6 + first, 5.25), 2: (30.6 + second, 5.25)}))
    assert measure(waves)["ph1_to_ph2"] == pytest.approx(min(first, second), abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.15, 0.3), (0.3, 0.15)])
def test_smallest_lead_over_periods(first, second):
    waves = phases(ph1e=(5.7, 30.3, {1: (5.7, 30.6 - first), 2: (5.7, 30.6 - second)}))
    assert measure(waves)["ph1e_lead"] == pytest.approx(min(first, second), abs=1e-3)


# SWAPPED EDGES

def test_overlap_is_negative_not_the_next_period():
    # ph2 rises 0.2 ns before ph1 falls: an overlap, not a gap of 49.8 ns
    waves = phases(ph2=(30.4, 5.25))
    assert measure(waves)["ph1_to_ph2"] == pytest.approx(-0.2, abs=1e-3)
    # ph1e rising before ph2 falls
    waves = phases(ph1e=(5.0, 30.3))
    assert measure(waves)["ph2_to_ph1e"] == pytest.approx(-0.25, abs=1e-3)


def test_ph1e_falling_after_ph1_is_a_negative_lead():
    waves = phases(ph1e=(5.7, 30.7))
    assert measure(waves)["ph1e_lead"] == pytest.approx(-0.1, abs=1e-3)


# MISSING OR GARBLED INPUT

def test_stuck_phase_fails():
    waves = phases()
    waves["ph2"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError):
        measure(waves)


@pytest.mark.parametrize("highs", [
    [(-1.0, 5.25), (31.0, 55.25), (81.0, 105.25)],  # no rise of ph2 after the last fall of ph1
    [(-1.0, 5.25), (31.0, 55.25), (131.0, 155.25)],  # ph2 low through the second period
])
def test_missing_edge_fails(highs):
    waves = phases()
    waves["ph2"] = phase(highs)
    with pytest.raises(MeasureError):
        measure(waves)


def test_glitch_fails():
    waves = phases()
    waves["ph1"] = waves["ph1"] - phase([(70.0, 70.5)])
    with pytest.raises(MeasureError):
        measure(waves)


def test_edges_further_apart_than_the_limit_fail():
    # ph2 rising 13.4 ns after ph1 falls is no pair at a 12.5 ns limit
    waves = phases(ph2=(44.0, 5.25))
    with pytest.raises(MeasureError):
        paired_delays(TIME, waves["ph1"], "falling", waves["ph2"], "rising", VDD / 2, START, LIMIT)
    delays = paired_delays(TIME, waves["ph1"], "falling", waves["ph2"], "rising", VDD / 2, START, 14e-9)
    assert delays / NS == pytest.approx([13.4], abs=1e-3)


def test_edges_that_do_not_pair_one_to_one_fail():
    waves = phases()
    # two rises of ph2 near one fall of ph1
    twice = waves["ph2"] - phase([(82.0, 82.3)])
    with pytest.raises(MeasureError):
        paired_delays(TIME, waves["ph1"], "falling", twice, "rising", VDD / 2, START, LIMIT)
    # a fall of ph1 between two that pair, with no rise of ph2 near it
    extra = waves["ph1"] + phase([(100.0, 100.3)])
    with pytest.raises(MeasureError):
        paired_delays(TIME, extra, "falling", waves["ph2"], "rising", VDD / 2, START, LIMIT)


def test_missing_or_bad_waveform_fails():
    waves = phases()
    del waves["ph1e"]
    with pytest.raises(MeasureError):
        measure(waves)
    waves = phases()
    waves["ph1"] = waves["ph1"].copy()
    waves["ph1"][100] = np.nan
    with pytest.raises(MeasureError):
        measure(waves)
    with pytest.raises(MeasureError):
        paired_delays(TIME, waves["ph2"], "up", waves["ph2"], "rising", VDD / 2, START, LIMIT)


# THE POST SCRIPT ON A WRITTEN WAVEFORM

def write_wrdata(path, columns):
    names = ["time"] + list(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    data = np.column_stack([TIME] + list(columns.values()))
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment, timeout=60)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def bench_columns(waves, skew=0.0):
    """The phases and their complements, each complement skew ns late on both edges."""
    columns = {f"v({name})": wave for name, wave in waves.items()}
    shift = int(round(skew * NS / (TIME[1] - TIME[0])))
    for name, wave in waves.items():
        columns[f"v({name}_b)"] = np.concatenate([np.full(shift, VDD - wave[0]), VDD - wave[:wave.size - shift]])
    return columns


@pytest.mark.parametrize("ph2, smallest", [((30.9, 5.25), "ph1_to_ph2"), ((31.2, 5.5), "ph2_to_ph1e")])
def test_post_picks_the_smallest_of_the_four(tmp_path, ph2, smallest):
    waves = phases(ph2=ph2)
    write_wrdata(tmp_path / "clkgen_alone.txt", bench_columns(waves, skew=0.05))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    expected = measure(waves)
    assert found["gap_ns"] == pytest.approx(expected[smallest], abs=1e-3)
    assert found["gap_ns"] == pytest.approx(min(v for k, v in expected.items() if "_to_" in k), abs=1e-3)
    assert found["ph1e_lead_ns"] == pytest.approx(0.3, abs=1e-3)
    # both edges of every complement late by the same skew leave the complement gaps as they were
    assert found["complement_gap_ns"] == pytest.approx(found["gap_ns"], abs=2e-3)


def test_post_fails_on_a_garbled_short_or_missing_file(tmp_path):
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "clkgen_alone.txt").write_text((CASES / "clkgen_alone_garbled.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not numeric" in result.stderr
    columns = bench_columns(phases())
    del columns["v(ph1e_b)"]
    write_wrdata(tmp_path / "clkgen_alone.txt", columns)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "v(ph1e_b)" in result.stderr
