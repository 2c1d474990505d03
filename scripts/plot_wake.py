"""Plot of the tracked Rc through the bias ramp, from a wake bench output file (make plots)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.wrdata import read_wrdata

NAMES = ["v(xdut.xcore.xota.g)", "v(xdut.xcore.xota.n1p)", "v(xdut.xcore.xota.s)", "v(pd)", "v(xdut.run)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", type=Path, help="a wake_RELEASE file of the wake bench")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", required=True, help="the run and corner that made the data")
    args = parser.parse_args()
    data = read_wrdata(args.data, NAMES)
    time = data["time"] * 1e9
    gate = data["v(xdut.xcore.xota.g)"]

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time, data["v(xdut.xcore.xota.n1p)"] - gate, label="V(n1) - V(G), Rc")
    axis.plot(time, data["v(xdut.xcore.xota.s)"] - gate, "--", label="V(S) - V(G), replica Mrcr")
    axis.plot(time, data["v(pd)"] / max(data["v(pd)"]) * 0.1, ":", color="grey", label="pd (scaled)")
    axis.plot(time, data["v(xdut.run)"] / max(data["v(xdut.run)"]) * 0.1, ":", color="black", label="run (scaled)")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("source-gate voltage (V)")
    axis.set_title(args.title, fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
