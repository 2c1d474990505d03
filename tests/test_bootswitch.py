import numpy as np
import pytest

from measure.junction import BOOTSWITCH, largest_forward_bias
from measure.waveform import MeasureError


def quiet(value=0.0, size=50):
    return np.full(size, value)


def nets(**changed):
    wave = {"a": quiet(0.6), "b": quiet(0.6), "bottom": quiet(0.6), "cascode": quiet(0.8),
            "gate": quiet(1.5), "link": quiet(0.6), "vdd": quiet(1.2)}
    wave.update(changed)
    return wave


def test_reverse_bias_is_negative():
    volts, name = largest_forward_bias(nets())
    assert volts == pytest.approx(0.0)
    volts, name = largest_forward_bias(nets(link=quiet(0.9), a=quiet(0.7), b=quiet(0.7)))
    assert volts == pytest.approx(-0.1)
    assert name == "M1 and M2 at a"


def test_forward_pulse_is_found_with_its_sign():
    pulse = quiet(0.6)
    pulse[20] = 0.35
    volts, name = largest_forward_bias(nets(link=pulse, a=quiet(0.9), b=quiet(0.9)))
    assert volts == pytest.approx(0.25)
    assert name == "M7 at link"
    # the same pulse on the n side of the well junction is reverse, not forward
    volts, _ = largest_forward_bias(nets(vdd=quiet(0.35) + 1.0, a=quiet(0.9), b=quiet(0.9), link=quiet(0.9)))
    assert volts < 0


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_worst_of_two_in_both_orders(first, second):
    volts, name = largest_forward_bias(nets(a=quiet(0.6 - first), gate=quiet(0.8 - second)))
    assert volts == pytest.approx(max(first, second))
    assert name == ("M1 and M2 at a" if first > second else "M9 at gate")


def test_missing_or_garbled_input_fails():
    wave = nets()
    del wave["cascode"]
    with pytest.raises(MeasureError):
        largest_forward_bias(wave)
    with pytest.raises(MeasureError):
        largest_forward_bias(nets(gate=np.array([1.0, np.nan])))
    with pytest.raises(MeasureError):
        largest_forward_bias(nets(gate=np.array([])))
    with pytest.raises(MeasureError):
        largest_forward_bias(nets(), {})
    assert set(BOOTSWITCH) >= {"bottom well to ring", "cascode well to ring"}
