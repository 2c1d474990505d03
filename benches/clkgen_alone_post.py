import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.phases import non_overlap
from measure.waveform import MeasureError
from measure.wrdata import read_wrdata

PERIOD = 50e-9
# the first period starts the loops; edges after it are measured
START = PERIOD
# two of each edge after it
LEAST = 2
PHASES = ["ph1", "ph1e", "ph2"]


def main():
    wanted = [f"v({name})" for name in PHASES] + [f"v({name}_b)" for name in PHASES]
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "clkgen_alone.txt", wanted)
    time, vdd = data["time"], float(os.environ["SIGNOFF_VDD"])
    limit = PERIOD / 4
    gaps = non_overlap(time, {name: data[f"v({name})"] for name in PHASES}, vdd / 2, START, limit, LEAST)
    for name, value in gaps.items():
        print(f"{name}_ns = {value * 1e9:.4g}")
    print(f"gap_ns = {min(value for name, value in gaps.items() if '_to_' in name) * 1e9:.4g}")
    # the complements conduct while low: their gaps are those of vdd minus each
    inverted = {name: vdd - data[f"v({name}_b)"] for name in PHASES}
    complements = non_overlap(time, inverted, vdd / 2, START, limit, LEAST)
    for name, value in complements.items():
        if "_to_" in name:
            print(f"{name.replace('_to_', '_b_to_')}_b_ns = {value * 1e9:.4g}")
    print(f"complement_gap_ns = {min(value for name, value in complements.items() if '_to_' in name) * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        raise SystemExit(f"clkgen_alone: {error}")
