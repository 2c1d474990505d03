from typing import NamedTuple

import numpy as np

from .waveform import MeasureError

# RATE MODES
# share of the 10 MS/s current that each mode's mirrors carry
SHARES = {"double": 2.0, "nominal": 1.0, "half": 0.5, "quarter": 0.25}


class Worst(NamedTuple):
    each: dict
    mode: str
    value: float


def _values(values, name):
    missing = [mode for mode in SHARES if mode not in values]
    if missing:
        raise MeasureError(f"{name}: no value for {', '.join(missing)}")
    result = {}
    for mode in SHARES:
        value = np.asarray(values[mode], dtype=float)
        if value.size != 1:
            raise MeasureError(f"{name} of {mode}: {value.size} values where one operating point has one")
        value = float(value.reshape(()))
        if not np.isfinite(value):
            raise MeasureError(f"{name} of {mode}: NaN or infinite value")
        result[mode] = value
    return result


def _worst(each):
    mode = max(each, key=lambda key: abs(each[key]))
    return Worst(each, mode, each[mode])


def mirror_errors(currents):
    """Error of each mode's mirrored current against its share of the 10 MS/s current, in percent.

    currents maps each mode of SHARES to the current of one mirror unit. Every current must be
    positive, as the unit sources it. The worst is the error largest in magnitude, with its sign.
    """
    currents = _values(currents, "mirrored current")
    negative = [mode for mode, current in currents.items() if current <= 0]
    if negative:
        raise MeasureError(f"mirrored current not positive in {', '.join(negative)}")
    nominal = currents["nominal"]
    return _worst({mode: (currents[mode] / (SHARES[mode] * nominal) - 1) * 100 for mode in SHARES})


def divider_shifts(levels):
    """Shift of each mode's divider output from the 10 MS/s level, in volts, and the largest in magnitude."""
    levels = _values(levels, "divider level")
    return _worst({mode: levels[mode] - levels["nominal"] for mode in SHARES})
