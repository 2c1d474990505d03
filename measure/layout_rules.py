import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

# Layer numbers of the kit's layer table, derivations as in its DRC deck
ACTIV = (1, 0)
NWELL = (31, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

LU_B_UM = 20.0
CIRCLE_POINTS = 128


class Tier(NamedTuple):
    rule: str
    width_um: float
    run_um: float
    space_um: float


class Spacing(NamedTuple):
    layer: str
    rule: str
    space_um: float | None  # None: no wide line; inf: none within the search
    limit_um: float
    search_um: float

    @property
    def violated(self):
        return self.space_um is not None and self.space_um < self.limit_um


def tiers(layer):
    if layer == "topmetal2":
        return [Tier("TM2.bR", 5.0, 50.0, 5.0)]
    number = layer.removeprefix("metal")
    narrow = Tier(f"M{number}.e", 0.3, 1.0, 0.22) if number == "1" else Tier(f"M{number}.e", 0.39, 1.0, 0.24)
    return [narrow, Tier(f"M{number}.f", 10.0, 10.0, 0.6)]


class RuleError(RuntimeError):
    pass


# LOADING

def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


# LU.B

def latch_up_um(layout, cell):
    """Largest distance from N+ Activ in the p-well to the nearest ptap, None without N+, inf without a tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    chip = db.Region(cell.bbox())
    pwell = chip - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ptap = (activ & psd) & pwell
    if nplus.is_empty():
        return None
    if ptap.is_empty():
        return math.inf

    def covered(reach):
        disc = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), CIRCLE_POINTS)
        return (nplus - ptap.minkowski_sum(disc)).is_empty()

    # The disc's vertices lie on the circle, so the figure errs high by at most 0.03 %.
    box = (nplus + ptap).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


# WIDE-METAL SPACING

def spacing(layout, cell, layer):
    metal = region(layout, cell, METALS[layer])
    dbu = layout.dbu
    found = []
    for tier in tiers(layer):
        search = max(2.0, 2 * tier.space_um)
        half = round(tier.width_um / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            found.append(Spacing(layer, tier.rule, None, tier.space_um, search))
            continue
        pairs = metal.separation_check(wide, round(search / dbu), min_projection=round(tier.run_um / dbu) + 1)
        space = min((pair.distance() * dbu for pair in pairs.each()), default=math.inf)
        found.append(Spacing(layer, tier.rule, space, tier.space_um, search))
    measured = [item for item in found if item.space_um is not None]
    if not measured:
        return found[0]
    return min(measured, key=lambda item: item.space_um - item.limit_um)


# REPORT

def report(layout, cell):
    lines, failed = [], []
    lu_b = latch_up_um(layout, cell)
    if lu_b is None:
        lines.append("lu_b_max_um = none (no N+ Activ outside an n-well)")
    elif math.isinf(lu_b):
        lines.append("lu_b_max_um = no tie (N+ Activ outside an n-well and no ptap)")
        failed.append("LU.b")
    else:
        lines.append(f"lu_b_max_um = {lu_b:.3f} (limit {LU_B_UM:g})")
        if lu_b > LU_B_UM:
            failed.append("LU.b")

    for layer in METALS:
        item = spacing(layout, cell, layer)
        if item.space_um is None:
            lines.append(f"{layer}_wide_space_um = none")
        elif math.isinf(item.space_um):
            lines.append(f"{layer}_wide_space_um = above {item.search_um:g} (limit {item.limit_um:g}, {item.rule})")
        else:
            lines.append(f"{layer}_wide_space_um = {item.space_um:.3f} (limit {item.limit_um:g}, {item.rule})")
        if item.violated:
            failed.append(item.rule)

    lines.append(f"layout_rules = {'fail (' + ', '.join(failed) + ')' if failed else 'pass'}")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.layout_rules")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    lines, failed = report(layout, cell)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
