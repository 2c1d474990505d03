from typing import NamedTuple

import numpy as np

from .waveform import MeasureError, sample_at

# Plates of each CMFB capacitor, by net name inside the cell
CAPACITORS = {"C1": ("outp", "sense"), "C2": ("outn", "sense"), "C4": ("ap", "bp"), "C5": ("an", "bn")}


class Change(NamedTuple):
    volts: float
    capacitor: str


def capacitor_change(time, nets, before, after, capacitors=CAPACITORS):
    """Largest change of any capacitor's voltage (first plate minus second) from `before` to `after`.

    nets maps each plate's net name to its waveform. Returns the signed change of the capacitor
    whose change is largest in magnitude, and its name.
    """
    if not before < after:
        raise MeasureError(f"the later time {after:.6g} s is not after {before:.6g} s")
    if not capacitors:
        raise MeasureError("no capacitors given")
    worst = None
    for name, plates in capacitors.items():
        missing = [plate for plate in plates if plate not in nets]
        if missing:
            raise MeasureError(f"no waveform for {', '.join(missing)} of {name}")
        first, second = (np.asarray(nets[plate], dtype=float) for plate in plates)
        if first.shape != second.shape:
            raise MeasureError(f"plates of {name} have waveforms of different lengths")
        voltage = first - second
        start, end = sample_at(time, voltage, [before, after], name)
        change = float(end - start)
        if worst is None or abs(change) > abs(worst.volts):
            worst = Change(change, name)
    return worst
