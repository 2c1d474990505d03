import numpy as np

from .waveform import MeasureError

# Junctions of the isolated p-wells of bootswitch, (p side, n side) by net name inside the cell
BOOTSWITCH = {
    "bottom well to ring": ("bottom", "vdd"),
    "cascode well to ring": ("cascode", "vdd"),
    "M1 and M2 at a": ("bottom", "a"),
    "M1 at b": ("bottom", "b"),
    "M7 at link": ("bottom", "link"),
    "M9 at gate": ("cascode", "gate"),
}


def largest_forward_bias(nets, junctions=BOOTSWITCH):
    """Largest V(p) - V(n) of any junction over the whole waveform: (volts, junction name).

    nets maps each net name to its waveform. A negative result means that every junction stayed reverse-biased.
    """
    if not junctions:
        raise MeasureError("no junctions given")
    worst = (-np.inf, "")
    for name, (anode, cathode) in junctions.items():
        waves = []
        for net in (anode, cathode):
            if net not in nets:
                raise MeasureError(f"no waveform for net {net} of {name}")
            values = np.asarray(nets[net], dtype=float)
            if values.size == 0 or not np.all(np.isfinite(values)):
                raise MeasureError(f"net {net} of {name} has no finite waveform")
            waves.append(values)
        if waves[0].shape != waves[1].shape:
            raise MeasureError(f"nets of {name} differ in length")
        bias = float(np.max(waves[0] - waves[1]))
        if bias > worst[0]:
            worst = (bias, name)
    return worst
