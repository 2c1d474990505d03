from itertools import combinations

import numpy as np

from .waveform import MeasureError

# Terminals of each device of the bootstrapped switch, by net name inside the cell
BOOTSWITCH = {
    "M1": ("a", "gate", "b", "bottom"),
    "M2": ("a", "gate", "bottom", "bottom"),
    "M3": ("vdd", "gate", "top", "top"),
    "M4": ("gate", "link", "top", "top"),
    "M5": ("link", "gate", "top", "top"),
    "M6": ("link", "close", "bottom", "vss"),
    "M7": ("link", "gate", "bottom", "bottom"),
    "M8": ("bottom", "release", "vss", "vss"),
    "M9": ("gate", "vdd", "cascode", "cascode"),
    "M10": ("cascode", "open", "vss", "vss"),
    "C1": ("top", "bottom"),
}


def largest_voltage(nets, devices=BOOTSWITCH):
    """Largest |V| between any two terminals of any device, over the whole waveform.

    nets maps each net name of the devices to its waveform (vss may be left out, as 0 V).
    Returns (volts, device, terminal pair).
    """
    def waveform(net, device):
        if net in nets:
            values = np.asarray(nets[net], dtype=float)
        elif net == "vss":
            values = np.zeros(1)
        else:
            raise MeasureError(f"no waveform for net {net} of {device}")
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"net {net} of {device} has no finite waveform")
        return values

    worst = (-1.0, "", ("", ""))
    for device, terminals in devices.items():
        for first, second in combinations(dict.fromkeys(terminals), 2):
            difference = np.abs(waveform(first, device) - waveform(second, device))
            if difference.max() > worst[0]:
                worst = (float(difference.max()), device, (first, second))
    if worst[0] < 0:
        raise MeasureError("no device terminals given")
    return worst
