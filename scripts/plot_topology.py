import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HEIGHT = 1.2
LEAD = 0.6
VDD, VSS = 12.4, 0.5
WIDTH = 27.0
WIRE = {"color": "black", "linewidth": 1.3, "solid_capstyle": "round"}
NET = {"fontsize": 8, "color": "tab:blue"}
NAME = {"fontsize": 8, "fontweight": "bold"}
ROLE = {"fontsize": 6.5, "color": "dimgrey", "style": "italic"}
OUTN_SIDE = ("M8", "M9", "M11", "M13", "C6", "C10")


class Sheet:
    def __init__(self, axis):
        self.axis = axis
        self.drawn = {}

    def wire(self, *points, **style):
        x, y = zip(*points)
        self.axis.plot(x, y, **{**WIRE, **style})

    def dot(self, *points):
        for x, y in points:
            self.axis.plot(x, y, "o", color="black", markersize=3.5)

    def net(self, x, y, text, ha="left", va="center", **style):
        self.axis.text(x, y, text, ha=ha, va=va, **{**NET, **style})

    def role(self, x, y, text, ha="left", va="top"):
        self.axis.text(x, y, text, ha=ha, va=va, **ROLE)

    def label(self, x, y, name, role=None, ha="left"):
        self.axis.text(x, y, name, ha=ha, va="bottom", **NAME)
        if role:
            self.role(x, y - 0.05, role, ha=ha)

    def record(self, name, nets):
        if name in self.drawn:
            raise SystemExit(f"plot_topology: {name} drawn twice")
        self.drawn[name] = tuple(nets)

    def mos(self, name, nets, x, y, kind, gate="left", role=None, angle=0, under=False):
        """MOS symbol centred at x, y with nets (drain, gate, source, bulk). Returns its upper, lower and gate ends."""
        self.record(name, nets)
        half, channel, plate, bubble = HEIGHT / 2, -0.2, -0.32, 0.09
        lines = [[(0, half), (0, half / 2), (channel, half / 2)], [(0, -half), (0, -half / 2), (channel, -half / 2)],
                 [(channel, -half * 2 / 3), (channel, half * 2 / 3)], [(plate, -half / 2), (plate, half / 2)],
                 [(plate - (2 * bubble if kind == "p" else 0), 0), (-LEAD, 0)]]
        flip = -1 if gate == "right" else 1
        turn = np.radians(angle)
        rotation = np.array([[np.cos(turn), -np.sin(turn)], [np.sin(turn), np.cos(turn)]])

        def place(point):
            local = rotation @ np.array([point[0] * flip, point[1]])
            return float(x + local[0]), float(y + local[1])

        for line in lines:
            self.wire(*[place(point) for point in line])
        if kind == "p":
            self.axis.add_patch(plt.Circle(place((plate - bubble, 0)), bubble, fill=False, linewidth=1.2))
        if under:
            ha = "left" if gate == "right" else "right"
            self.axis.text(x - 0.12 * flip, y - half * 2 / 3 - 0.05, name, ha=ha, va="top", **NAME)
            if role:
                self.role(x - 0.12 * flip, y - half * 2 / 3 - 0.4, role, ha=ha)
        elif angle == 0:
            self.label(x + 0.12 * flip, y, name, role, ha="left" if flip == 1 else "right")
        return place((0, half)), place((0, -half)), place((-LEAD, 0))

    def resistor(self, name, nets, x0, x1, y):
        """Horizontal resistor from x0 to x1."""
        self.record(name, nets)
        steps = 8
        points = [(x0 + (x1 - x0) * index / steps, y + (0.13 if index % 2 else -0.13)) for index in range(1, steps)]
        self.wire((x0, y), *points, (x1, y), linewidth=1.2)
        self.label((x0 + x1) / 2, y + 0.2, name, ha="center")

    def capacitor(self, name, nets, x, y, vertical=True, role=None):
        """Capacitor centred at x, y. Returns the ends of its two plates' leads."""
        self.record(name, nets)
        gap, half = 0.1, 0.32
        if vertical:
            for offset in (gap, -gap):
                self.wire((x - half, y + offset), (x + half, y + offset), linewidth=2)
            self.label(x + half + 0.1, y, name, role)
            return (x, y + gap), (x, y - gap)
        for offset in (gap, -gap):
            self.wire((x + offset, y - half), (x + offset, y + half), linewidth=2)
        self.label(x, y + half + 0.05, name, ha="center")
        if role:
            self.role(x, y - half - 0.05, role, ha="center")
        return (x - gap, y), (x + gap, y)

    def switch(self, x0, x1, y):
        """Open switch between x0 and x1."""
        self.wire((x0, y), (x1, y + 0.4))
        self.dot((x0, y), (x1, y))

    def supply(self, point):
        self.wire(point, (point[0], VDD))
        self.dot((point[0], VDD))

    def ground(self, point):
        self.wire(point, (point[0], VSS))
        self.dot((point[0], VSS))

    def earth(self, point):
        """Local vss symbol under point."""
        x, y = point
        self.wire((x, y), (x, y - 0.3))
        for index, half in enumerate((0.25, 0.16, 0.07)):
            self.wire((x - half, y - 0.3 - 0.09 * index), (x + half, y - 0.3 - 0.09 * index), linewidth=1.1)

    def diode(self, gate, terminal, level):
        """Gate tied to a terminal through a wire at the given level."""
        self.wire(gate, (gate[0], level), (terminal[0], level))
        self.dot((terminal[0], level))


def first_stage(sheet):
    n1n, n1p, centre = 2.8, 6.8, 4.8
    top, bottom, gate = sheet.mos("M5", ("tail", "bp", "vdd", "vdd"), centre, 11.0, "p", role="200 uA")
    sheet.supply(top)
    sheet.net(gate[0] - 0.05, gate[1], "bp", ha="right")
    tail = 9.8
    sheet.wire(bottom, (centre, tail))
    sheet.wire((n1n, tail), (n1p, tail))
    sheet.dot((centre, tail))
    sheet.net(centre - 0.12, tail + 0.12, "tail", ha="right", va="bottom")

    top, bottom, gate = sheet.mos("M2", ("n1n", "inn", "tail", "tail"), n1n, 8.7, "p", gate="right")
    sheet.wire(top, (n1n, tail))
    sheet.net(gate[0] + 0.05, gate[1], "inn")
    sheet.wire(bottom, (n1n, 3.7))
    top, bottom, gate = sheet.mos("M1", ("n1p", "inp", "tail", "tail"), n1p, 8.7, "p", gate="left")
    sheet.wire(top, (n1p, tail))
    sheet.net(gate[0] - 0.05, gate[1], "inp", ha="right")
    sheet.wire(bottom, (n1p, 3.7))

    # TRACK AND RESET SWITCHES
    clear = 7.3
    sheet.record("M21", ("n1p", "ph1", "n1n", "vss"))
    sheet.record("M22", ("n1p", "ph1_b", "n1n", "vdd"))
    sheet.record("M23", ("n1p", "reset", "n1n", "vss"))
    sheet.record("M24", ("n1p", "reset_b", "n1n", "vdd"))
    sheet.wire((n1n, clear), (centre - 0.45, clear))
    sheet.switch(centre - 0.45, centre + 0.45, clear)
    sheet.wire((centre + 0.45, clear), (n1p, clear))
    sheet.dot((n1n, clear), (n1p, clear))
    sheet.axis.text(n1n - 0.1, clear, "M21 to M24\nph1, reset", ha="right", va="center", fontsize=7.5)

    # COMMON-MODE SENSE
    sense = 5.2
    sheet.resistor("R2", ("n1n", "cm1"), n1n, centre - 0.35, sense)
    sheet.resistor("R1", ("n1p", "cm1"), centre + 0.35, n1p, sense)
    sheet.wire((centre - 0.35, sense), (centre + 0.35, sense))
    sheet.dot((centre, sense), (n1n, sense), (n1p, sense))
    sheet.net(centre, sense - 0.2, "cm1", ha="center", va="top")
    across = sense + 0.8
    for name, outer, inner in (("C12", n1n, centre - 0.35), ("C11", n1p, centre + 0.35)):
        nets = ("cm1", "n1n" if outer == n1n else "n1p")
        left, right = sheet.capacitor(name, nets, (outer + inner) / 2, across, vertical=False)
        near, far = (left, right) if outer < inner else (right, left)
        sheet.wire((outer, sense), (outer, across), near)
        sheet.wire(far, (inner, across), (inner, sense))
        sheet.dot((inner, sense))

    # LOADS AND THE CROSS-COUPLED PAIR
    loads, rail = 2.3, 3.7
    left_gate, right_gate = centre - 0.6, centre + 0.6
    top, bottom, gate = sheet.mos("M4", ("n1n", "loadgate", "vss", "vss"), 1.8, loads, "n", role="load")
    sheet.ground(bottom)
    sheet.net(gate[0] - 0.05, gate[1], "loadgate", ha="right")
    sheet.wire(top, (1.8, rail), (left_gate, rail))
    top, bottom, gate = sheet.mos("M20", ("n1n", "n1p", "vss", "vss"), left_gate - 0.6, loads, "n", gate="right")
    sheet.ground(bottom)
    sheet.wire(top, (top[0], rail))
    sheet.wire(gate, (right_gate, rail))
    sheet.dot((top[0], rail))
    top, bottom, gate = sheet.mos("M19", ("n1p", "n1n", "vss", "vss"), right_gate + 0.6, loads, "n")
    sheet.ground(bottom)
    sheet.wire(top, (top[0], rail))
    sheet.wire(gate, (left_gate, rail))
    sheet.dot((top[0], rail))
    top, bottom, gate = sheet.mos("M3", ("n1p", "loadgate", "vss", "vss"), 7.8, loads, "n", gate="right", role="load")
    sheet.ground(bottom)
    sheet.net(gate[0] + 0.05, gate[1], "loadgate")
    sheet.wire((right_gate, rail), (7.8, rail), top)
    sheet.dot((n1n, rail), (n1p, rail))
    sheet.net(n1n - 0.1, 6.3, "n1n", ha="right")
    sheet.role(0.4, VSS - 0.15, "cm1 and loadgate are joined outside the cell, in sh_core. "
               "M18, M28 and M31 clamp G, bp7 and sink in power-down.")
    return n1p


def load_slice(sheet):
    """Gate line bp7 of the mirrored second-stage loads. Returns the point where bp7 leaves for M7."""
    bp7, row = 9.4, 11.0
    top, bottom, gate = sheet.mos("M28", ("bp7", "pd_b", "vdd", "vdd"), 8.1, row, "p")
    sheet.supply(top)
    sheet.wire(bottom, (bottom[0], bp7))
    sheet.net(gate[0] - 0.05, gate[1], "pd_b", ha="right")
    top, bottom, gate = sheet.mos("M26", ("bp7", "bp7", "vdd", "vdd"), 9.6, row, "p", role="diode")
    sheet.supply(top)
    sheet.wire(bottom, (bottom[0], bp7))
    sheet.diode(gate, bottom, bottom[1] - 0.35)
    top, bottom, gate = sheet.mos("M27", ("bp7", "vctrl", "vdd", "vdd"), 11.1, row, "p", gate="right",
                                  under=True)
    sheet.supply(top)
    sheet.wire(bottom, (bottom[0], bp7))
    sheet.net(gate[0] + 0.05, gate[1], "vctrl")
    sheet.wire((8.1, bp7), (12.4, bp7))
    sheet.dot((9.6, bp7), (11.1, bp7))
    sheet.net(10.35, bp7 + 0.1, "bp7", ha="center", va="bottom", fontweight="bold")
    top, bottom, gate = sheet.mos("M25", ("bp7", "loadgate", "vss", "vss"), 9.6, 8.2, "n", role="one finger\nof M6")
    sheet.wire(top, (top[0], bp7))
    sheet.earth(bottom)
    sheet.net(gate[0] - 0.05, gate[1], "loadgate", ha="right")
    return 12.4, bp7


def second_stage(sheet, n1p, bp7):
    stage, loads, node, out = 6.3, 2.3, 10.2, 14.6
    sheet.wire((n1p, stage), (11.0, stage))
    sheet.dot((n1p, stage), (node, stage))
    sheet.net(7.6, stage + 0.12, "n1p", va="bottom", fontweight="bold")
    top, bottom, gate = sheet.mos("M6", ("outp", "n1p", "vss", "vss"), out, loads, "n", role="gm6 3 mS")
    sheet.ground(bottom)
    sheet.wire((node, stage), (node, loads), gate)

    left, right, gate = sheet.mos("M12", ("zp", "g", "n1p", "n1p"), 11.6, stage, "p", angle=90)
    sheet.axis.text(11.6, stage + 0.25, "M12", ha="center", va="bottom", **NAME)
    sheet.net(gate[0], gate[1] - 0.05, "G", ha="center", va="top", color="tab:green", fontweight="bold")
    sheet.role(11.6, gate[1] - 0.4, "Rc, triode PMOS,\nwell at n1p", ha="center")
    zp = 12.6
    sheet.wire(right, (zp, stage))
    sheet.dot((zp, stage))
    sheet.net(zp - 0.1, stage + 0.12, "zp", ha="center", va="bottom")
    plate_left, plate_right = sheet.capacitor("C5", ("zp", "outp"), 13.5, stage, vertical=False, role="Cc 2.5 pF")
    sheet.wire((zp, stage), plate_left)
    sheet.wire(plate_right, (out, stage))

    top_load = 8.9
    sheet.wire(top, (out, top_load))
    sheet.dot((out, stage), (out, top_load))
    top, bottom, gate = sheet.mos("M7", ("outp", "bp7", "vdd", "vdd"), 13.6, 10.1, "p", role="1/4")
    sheet.supply(top)
    sheet.wire(bottom, (13.6, top_load), (15.4, top_load))
    sheet.wire(bp7, (bp7[0], gate[1]), gate)
    top, bottom, gate = sheet.mos("M10", ("outp", "ctrl", "vdd", "vdd"), 15.4, 10.1, "p", gate="right", role="3/4")
    sheet.supply(top)
    sheet.wire(bottom, (15.4, top_load))
    sheet.net(gate[0] + 0.05, gate[1], "ctrl", color="tab:red", fontweight="bold")
    sheet.role(gate[0] + 0.05, gate[1] - 0.2, "from CMFB")

    sheet.wire((out, stage), (17.3, stage))
    sheet.net(17.35, stage, "outp", fontweight="bold", color="tab:red")
    cap = 16.4
    sheet.dot((cap, stage))
    upper, lower = sheet.capacitor("C9", ("outp", "vss"), cap, 3.8, role="0.8 pF")
    sheet.wire((cap, stage), upper)
    sheet.ground(lower)
    sheet.axis.text(12.4, 3.4, "outn side alike:\nM8, M9, M11, M13,\nC6, C10, from n1n", ha="center", va="center",
                    fontsize=7.5, color="dimgrey")


def replica(sheet):
    s_column, clamp_column, mrcr_column, sink_column, pull_column = 19.1, 20.85, 21.8, 24.3, 25.7
    s_row, g_row, sink_row, lower_row = 9.4, 6.6, 4.2, 3.0
    top, bottom, gate = sheet.mos("M14", ("s", "bp", "vdd", "vdd"), s_column, 11.0, "p", role="40 uA")
    sheet.supply(top)
    sheet.net(gate[0] - 0.05, gate[1], "bp", ha="right")
    sheet.wire(bottom, (s_column, s_row), (mrcr_column, s_row))
    sheet.dot((s_column, s_row))
    sheet.net(s_column + 0.15, s_row + 0.1, "S", va="bottom", color="tab:orange", fontweight="bold", fontsize=10)

    top, bottom, gate = sheet.mos("M15", ("s", "s", "vss", "vss"), s_column, 7.0, "n", role="M6r diode\n30 uA")
    sheet.ground(bottom)
    sheet.wire(top, (s_column, s_row))
    sheet.diode(gate, top, top[1] + 0.45)

    top, bottom, gate = sheet.mos("M16", ("g", "g", "s", "s"), mrcr_column, 8.0, "p", gate="right",
                                  role="Mrcr, diode,\nwell at S")
    sheet.wire(top, (mrcr_column, s_row))
    sheet.wire(bottom, (mrcr_column, g_row))
    sheet.diode(gate, bottom, g_row)
    sheet.net(mrcr_column + 0.7, g_row, "G", color="tab:green", fontweight="bold", fontsize=10)
    sheet.role(mrcr_column + 0.7, g_row - 0.25, "to M12, M13")

    top, bottom, gate = sheet.mos("M18", ("g", "pd", "vss", "vss"), clamp_column, 4.7, "n")
    sheet.wire(top, (clamp_column, g_row), (mrcr_column, g_row))
    sheet.ground(bottom)
    sheet.net(gate[0] - 0.05, gate[1], "pd", ha="right")

    top, bottom, gate = sheet.mos("M17", ("g", "sink", "vss", "vss"), mrcr_column, lower_row, "n", gate="right",
                                  role="Ir sink, 10 uA", under=True)
    sheet.ground(bottom)
    sheet.wire(top, (mrcr_column, g_row))
    sheet.wire(gate, (sink_column - LEAD, lower_row))

    top, bottom, gate = sheet.mos("M30", ("sink", "sink", "vss", "vss"), sink_column, lower_row, "n", role="diode")
    sheet.ground(bottom)
    sheet.diode(gate, top, sink_row)
    sheet.dot(gate)
    sheet.net((mrcr_column + sink_column) / 2, lower_row + 0.1, "sink", ha="center", va="bottom")
    top, bottom, gate = sheet.mos("M29", ("sink", "bp", "vdd", "vdd"), sink_column, 11.0, "p", role="Ir, 10 uA")
    sheet.supply(top)
    sheet.net(gate[0] - 0.05, gate[1], "bp", ha="right")
    sheet.wire(bottom, (sink_column, sink_row))

    top, bottom, gate = sheet.mos("M31", ("sink", "pd", "vss", "vss"), pull_column, lower_row, "n", gate="right",
                                  under=True)
    sheet.ground(bottom)
    sheet.wire(top, (pull_column, sink_row), (sink_column, sink_row))
    sheet.net(gate[0] + 0.05, gate[1], "pd")


def draw(axis):
    sheet = Sheet(axis)
    for level, name in ((VDD, "vdd"), (VSS, "vss")):
        axis.plot([0.3, WIDTH - 0.3], [level, level], color="black", linewidth=2)
    axis.text(0.35, VDD + 0.12, "vdd", va="bottom", **NAME)
    axis.text(0.35, VSS + 0.12, "vss", va="bottom", **NAME)
    n1p = first_stage(sheet)
    bp7 = load_slice(sheet)
    second_stage(sheet, n1p, bp7)
    replica(sheet)
    for x, text in ((4.3, "first stage, both sides"), (9.8, "load slice"), (14.6, "second stage, outp side"),
                    (22.4, "Rc gate replica and Ir sink")):
        axis.text(x, VDD + 0.4, text, ha="center", va="bottom", fontsize=9, fontweight="bold", color="dimgrey")
    return sheet.drawn


def netlist_devices(path):
    """{name: nets} of each device line of a cell netlist."""
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if words and re.fullmatch(r"[MRC]\d+", words[0]):
            devices[words[0]] = tuple(words[1 : 5 if words[0].startswith("M") else 3])
    return devices


def mismatches(drawn, devices):
    """Each device of the netlist must be drawn on its own nets or named as the outn side."""
    wrong = []
    for name, nets in drawn.items():
        if name not in devices:
            wrong.append(f"{name} is drawn but not in the netlist")
        elif devices[name] != nets:
            wrong.append(f"{name} is drawn on {' '.join(nets)}, the netlist has {' '.join(devices[name])}")
    for name in sorted(set(devices) - set(drawn) - set(OUTN_SIDE)):
        wrong.append(f"{name} is in the netlist but not drawn")
    return wrong


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path, help="cells/ota_core.cir, which the drawn devices must match")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", required=True)
    args = parser.parse_args()
    if not args.netlist.is_file():
        raise SystemExit(f"plot_topology: {args.netlist}: no such file")
    devices = netlist_devices(args.netlist)
    if not devices:
        raise SystemExit(f"plot_topology: {args.netlist}: no device lines")

    figure, axis = plt.subplots(figsize=(9, 5.6), dpi=100)
    wrong = mismatches(draw(axis), devices)
    if wrong:
        raise SystemExit("plot_topology: the figure does not match the netlist\n  " + "\n  ".join(wrong))
    axis.set_xlim(0, WIDTH)
    axis.set_ylim(-0.1, 13.5)
    axis.set_aspect("equal")
    axis.axis("off")
    axis.set_title(args.title, fontsize=10)
    figure.tight_layout(pad=0.3)
    figure.savefig(args.output, bbox_inches="tight", pad_inches=0.08)


if __name__ == "__main__":
    main()
