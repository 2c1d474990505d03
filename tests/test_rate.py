import numpy as np
import pytest

from measure.rate import mode_period, read_delay
from measure.waveform import MeasureError


def edges(period, count=6, start=50e-9):
    return start + period * np.arange(count)


@pytest.mark.parametrize("rate", [2.5, 5.0, 10.0, 20.0])
def test_period_of_each_mode(rate):
    assert mode_period(edges(1e-6 / rate)) == pytest.approx(1e-6 / rate, rel=1e-12)


def test_read_at_four_tenths():
    assert read_delay(100e-9) == pytest.approx(40e-9)
    assert read_delay(400e-9) == pytest.approx(160e-9)


def test_small_jitter_snaps_to_the_mode():
    times = edges(100e-9) + np.array([0, 0.3e-9, -0.2e-9, 0.4e-9, 0, 0.1e-9])
    assert mode_period(times) == pytest.approx(100e-9)


def test_one_stretched_hold_does_not_move_the_period():
    times = np.append(edges(50e-9, 8), edges(50e-9, 8)[-1] + 400e-9)
    assert mode_period(times) == pytest.approx(50e-9)


@pytest.mark.parametrize("period", [150e-9, 97e-9, 800e-9])
def test_a_period_of_no_mode_fails(period):
    with pytest.raises(MeasureError):
        mode_period(edges(period))


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        mode_period(edges(100e-9, 2))


def test_edges_out_of_order_fail():
    with pytest.raises(MeasureError):
        mode_period(edges(100e-9)[::-1])


# CHANGES OF RATE
from measure.rate import change_times, first_ready_sample

VDD = 1.2


def change_record(period, ready_edge, first_error=0.0, common_mv=0.0, count=12, change=1e-6, step=0.5e-9):
    """A clock of the given period from the change, ready rising on edge number ready_edge, a held difference
    of 0.4 V with first_error (a fraction) on the first ready sample, and the common mode common_mv off vcm."""
    end = change + count * period
    time = np.arange(0, end + step / 2, step)
    phase = (time - change) % period
    clock = np.where((time >= change) & (phase < period / 2), VDD, 0.0)
    edges = change + period / 2 + period * np.arange(count)
    ready = np.where(time > edges[ready_edge], VDD, 0.0)
    difference = np.full_like(time, 0.4)
    first = (time > edges[ready_edge]) & (time < edges[ready_edge] + period)
    difference[first] *= 1 + first_error
    common = np.full_like(time, 0.6 + common_mv * 1e-3)
    return time, clock, ready, common + difference / 2, common - difference / 2, np.full_like(time, 0.6), change, end


def test_first_sample_of_a_known_error():
    sample = first_ready_sample(*change_record(400e-9, 3, first_error=0.002), vdd=VDD)
    assert sample.error_pct == pytest.approx(0.2, rel=1e-3)
    assert sample.period == pytest.approx(400e-9)
    assert sample.budget == pytest.approx(2e-6)
    assert sample.ready_time == pytest.approx(0.5 * 400e-9 + 3 * 400e-9, abs=1e-9)


def test_common_mode_and_its_sign():
    high = first_ready_sample(*change_record(50e-9, 4, common_mv=12.0), vdd=VDD)
    low = first_ready_sample(*change_record(50e-9, 4, common_mv=-7.0), vdd=VDD)
    assert high.common_mode_mv == pytest.approx(12.0, abs=1e-6)
    assert low.common_mode_mv == pytest.approx(7.0, abs=1e-6)
    assert high.budget == pytest.approx(500e-9)


def test_ready_that_never_rises_fails():
    time, clock, ready, positive, negative, reference, change, end = change_record(100e-9, 3)
    with pytest.raises(MeasureError):
        first_ready_sample(time, clock, np.zeros_like(time), positive, negative, reference, change, end, VDD)


def test_one_ready_sample_only_fails():
    with pytest.raises(MeasureError):
        first_ready_sample(*change_record(100e-9, 11, count=12), vdd=VDD)


def test_changes_of_either_pin_merge_when_close():
    time = np.arange(0, 10e-6, 1e-9)
    high = np.where(time > 2e-6, VDD, 0.0)
    low = np.where((time > 2.002e-6) & (time < 6e-6), VDD, 0.0)
    changes = change_times(time, [high, low], VDD)
    assert changes == pytest.approx([2e-6, 6e-6], abs=2e-9)


def test_garbled_pin_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        change_times(time, [np.full(time.size - 1, VDD)], VDD)


def test_worst_over_changes_in_both_orders():
    from measure.rate import ChangeSample, worst_change
    slow = ChangeSample(change=1e-6, period=400e-9, ready_time=1.8e-6, budget=2e-6, error_pct=0.01, common_mode_mv=20.0)
    fast = ChangeSample(change=5e-6, period=50e-9, ready_time=300e-9, budget=500e-9, error_pct=0.05, common_mode_mv=3.0)
    for samples in ([slow, fast], [fast, slow]):
        worst = worst_change(samples)
        assert worst["error_pct"] == pytest.approx(0.05)
        assert worst["common_mode_mv"] == pytest.approx(20.0)
        assert worst["ready_ratio"] == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        worst_change([])
