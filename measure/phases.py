import numpy as np

from .waveform import MeasureError, crossings

EDGES = ("rising", "falling")


def paired_delays(time, reference, reference_edge, follower, follower_edge, level, start, limit, least=1,
                  names=("reference", "follower")):
    """Time from each edge of reference to the edge of follower nearest to it, in s.

    Every follower edge after start is paired with the nearest reference edge, so a follower that moves
    ahead of its reference gives a negative delay rather than the next period's. A pairing wider than
    limit, fewer than least pairs, or a reference edge taken twice or left out between the first and last
    pair fails.
    """
    first, second = names
    if reference_edge not in EDGES or follower_edge not in EDGES:
        raise MeasureError(f"edges must be rising or falling, not {reference_edge!r} and {follower_edge!r}")
    if not limit > 0:
        raise MeasureError(f"pairing limit {limit!r} must be positive")
    anchors = crossings(time, reference, level, reference_edge)
    events = crossings(time, follower, level, follower_edge)
    events = events[events >= start]
    if events.size < max(least, 1):
        raise MeasureError(f"{events.size} {follower_edge} edges of {second} after {start * 1e9:.6g} ns, "
                           f"fewer than {max(least, 1)}")
    if anchors.size == 0:
        raise MeasureError(f"no {reference_edge} edge of {first}")
    nearest = np.abs(anchors[None, :] - events[:, None]).argmin(axis=1)
    delays = events - anchors[nearest]
    wide = np.abs(delays) > limit
    if np.any(wide):
        at = events[wide][0]
        raise MeasureError(f"no {reference_edge} edge of {first} within {limit * 1e9:.6g} ns of the "
                           f"{follower_edge} edge of {second} at {at * 1e9:.6g} ns")
    if np.any(np.diff(nearest) != 1):
        raise MeasureError(f"the {follower_edge} edges of {second} and the {reference_edge} edges of {first} "
                           "do not pair one to one")
    return delays


def non_overlap(time, phases, level, start, limit, least=1):
    """Smallest gaps between two-phase clocks, in s, by name "A_to_B": from the fall of A to the rise of B.

    phases maps a name to a waveform that is high while its switches conduct; the pairs are ph1 and ph1e
    to ph2, and ph2 back to ph1 and ph1e. ph1e_lead is how long ph1e falls before ph1. Each needs least pairs.
    """
    missing = [name for name in ("ph1", "ph1e", "ph2") if name not in phases]
    if missing:
        raise MeasureError(f"no waveform for {', '.join(missing)}")
    figures = {}
    for off, on in (("ph1", "ph2"), ("ph1e", "ph2"), ("ph2", "ph1"), ("ph2", "ph1e")):
        delays = paired_delays(time, phases[off], "falling", phases[on], "rising", level, start, limit, least,
                               (off, on))
        figures[f"{off}_to_{on}"] = float(delays.min())
    lead = paired_delays(time, phases["ph1e"], "falling", phases["ph1"], "falling", level, start, limit, least,
                         ("ph1e", "ph1"))
    figures["ph1e_lead"] = float(lead.min())
    return figures
