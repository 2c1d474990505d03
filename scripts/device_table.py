import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.wrdata import WrdataError, read_wrdata  # noqa: E402

CORNERS = [("typical", "tt", 27), ("slow_cold", "ss", -40), ("slow_hot", "ss", 85),
           ("fast_hot", "ff", 85), ("fast_cold", "ff", -40)]
LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
WIDTH = 5.0
VDS = 0.6
VSB = [0.0, 0.6]
SWEEP = 1.5
STEP = 1e-3
CURRENT = 100e-9
OSDI = ["psp103.osdi", "r3_cmc.osdi", "mosvar.osdi", "psp103_nqs.osdi"]
# Junction geometry of the kit's layouts, one finger
Z1 = 0.34


class TableError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def spiceinit_text(given):
    if given:
        path = Path(given)
        if not path.is_file():
            raise TableError(f"{path}: no such .spiceinit")
        return path.read_text()
    folder = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (folder / name).is_file():
            raise TableError(f"{folder / name}: no such model file")
        lines.append(f"osdi {folder / name}")
    return "\n".join(lines) + "\n"


def vector(kind, index, vsb):
    return f"i(vd_{kind}{index}_{int(vsb * 10)})"


def deck(kind, section, temperature):
    sign = 1 if kind == "n" else -1
    library = pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    lines = [f"* Threshold sweep, sg13_lv_{kind}mos, mos_{section}, {temperature} C",
             f".lib {library} mos_{section}",
             f".temp {temperature}",
             "vg g 0 0"]
    for vsb in VSB:
        lines.append(f"vb_{int(vsb * 10)} b_{int(vsb * 10)} 0 {-sign * vsb}")
    for index, length in enumerate(LENGTHS):
        for vsb in VSB:
            tag = f"{kind}{index}_{int(vsb * 10)}"
            area = WIDTH * Z1
            perimeter = 2 * (WIDTH + Z1)
            lines.append(f"vd_{tag} d_{tag} 0 {sign * VDS}")
            lines.append(f"xm_{tag} d_{tag} g 0 b_{int(vsb * 10)} sg13_lv_{kind}mos w={WIDTH}u l={length}u ng=1 "
                         f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")
    names = " ".join(vector(kind, i, vsb) for i in range(len(LENGTHS)) for vsb in VSB)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vg 0 {sign * SWEEP} {sign * STEP}",
              f"wrdata sweep.txt {names}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def threshold(vgs, current, target):
    """|Vgs| where |Id| first reaches target, interpolated in log |Id|."""
    vgs, current = np.abs(vgs), np.abs(current)
    if current[0] >= target:
        raise TableError(f"|Id| = {current[0]:.3g} A at Vgs = 0 is already above {target:.3g} A")
    above = np.flatnonzero(current >= target)
    if above.size == 0:
        raise TableError(f"|Id| never reaches {target:.3g} A up to |Vgs| = {vgs[-1]:.3f} V")
    i = int(above[0])
    low, high = np.log(current[i - 1]), np.log(current[i])
    return float(vgs[i - 1] + (np.log(target) - low) / (high - low) * (vgs[i] - vgs[i - 1]))


def run(job, init):
    name, section, temperature, kind = job
    with tempfile.TemporaryDirectory(prefix=f"devices_{name}_{kind}_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(init)
        (folder / "deck.sp").write_text(deck(kind, section, temperature))
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=300)
        except subprocess.TimeoutExpired:
            raise TableError(f"{name} {kind}mos: ngspice timed out") from None
        log = result.stdout + result.stderr
        errors = [line for line in log.splitlines() if line.lower().startswith("error")]
        if result.returncode != 0 or errors:
            raise TableError(f"{name} {kind}mos: ngspice failed ({result.returncode}): "
                             + "; ".join(errors[:3] or log.splitlines()[-3:]))
        wanted = [vector(kind, i, vsb) for i in range(len(LENGTHS)) for vsb in VSB]
        try:
            data = read_wrdata(folder / "sweep.txt", wanted)
        except WrdataError as error:
            raise TableError(f"{name} {kind}mos: {error}") from None
    vgs = next(iter(data.values()))
    points = int(round(SWEEP / STEP)) + 1
    if vgs.size != points or abs(abs(vgs[-1]) - SWEEP) > STEP / 2:
        raise TableError(f"{name} {kind}mos: sweep has {vgs.size} points, expected {points} up to {SWEEP} V")
    table = {}
    for i, length in enumerate(LENGTHS):
        for vsb in VSB:
            try:
                table[length, vsb] = threshold(vgs, data[vector(kind, i, vsb)], CURRENT * WIDTH / length)
            except TableError as error:
                raise TableError(f"{name} {kind}mos L = {length} um Vsb = {vsb} V: {error}") from None
    return (name, kind), table


def table_rst(kind, results):
    width = 7
    columns = [(name, vsb) for name, *_ in CORNERS for vsb in VSB]
    rule = "  ".join(["=" * 8] + ["=" * width] * len(columns))
    span = "  ".join(["-" * 8] + ["-" * (2 * width + 2)] * len(CORNERS))
    top = "  ".join(["Corner".ljust(8)] + [name.ljust(2 * width + 2) for name, *_ in CORNERS]).rstrip()
    bottom = "  ".join(["L (um)".ljust(8)] + [f"Vsb {vsb:g}".ljust(width) for _, vsb in columns]).rstrip()
    lines = [rule, top, span, bottom, rule]
    for length in LENGTHS:
        cells = [f"{results[name, kind][length, vsb]:.3f}".ljust(width) for name, vsb in columns]
        lines.append("  ".join([f"{length:g}".ljust(8)] + cells).rstrip())
    lines.append(rule)
    return lines


def document(results):
    corners = ["=========  =======  ===========", "Corner     Models   Temperature", "=========  =======  ==========="]
    corners += [f"{name:<9}  mos_{section:<3}  {temperature} C" for name, section, temperature in CORNERS]
    corners.append(corners[0])
    lines = [".. Generated by scripts/device_table.py (make devices). Do not edit.",
             "",
             "Device thresholds",
             "=================",
             "",
             "This page is generated by scripts/device_table.py, run with ``make devices``.",
             "",
             "We extract the threshold of sg13_lv NMOS and PMOS against channel length at the five sign-off corners.",
             "",
             f"- Method. Constant-current threshold, the \\|Vgs\\| at which \\|Id\\| = 100 nA W/L, with \\|Vds\\| = {VDS} V.",
             f"- Sweep. One ngspice DC sweep of Vgs in {STEP * 1e3:g} mV steps per corner and device type.",
             "  We interpolate log \\|Id\\| between the two points around the current.",
             f"- Devices. W = {WIDTH:g} um in one finger, with the junction areas of the kit's layout. PMOS values are magnitudes.",
             "- Body. The source is at 0 V. Under Vsb 0 the bulk is at the source. Under Vsb 0.6 it is reverse biased",
             "  by 0.6 V (NMOS bulk at -0.6 V, PMOS n-well at +0.6 V).",
             "- Corners. Supply voltage and the resistor and capacitor corners do not enter these figures. Temperature does.",
             "",
             *corners,
             "",
             "NMOS threshold (V)",
             "------------------",
             "",
             *table_rst("n", results),
             "",
             "PMOS threshold magnitude (V)",
             "----------------------------",
             "",
             *table_rst("p", results),
             ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Threshold table of sg13_lv MOS against length and corner")
    parser.add_argument("--spiceinit", help=".spiceinit to copy into each run folder")
    parser.add_argument("--output", default=str(ROOT / "doc" / "devices.rst"))
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, 5), help="parallel ngspice runs, 1 to 4")
    args = parser.parse_args()
    try:
        if not shutil.which("ngspice"):
            raise TableError("ngspice is not on PATH")
        init = spiceinit_text(args.spiceinit)
        jobs = [(name, section, temperature, kind) for name, section, temperature in CORNERS for kind in "np"]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = dict(pool.map(lambda job: run(job, init), jobs))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(document(results))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
