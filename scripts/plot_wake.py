import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.ramp import ramp_tracking
from measure.settle import ready_sample
from measure.spectrum import flagged_edges, readable_edges
from measure.waveform import MeasureError, crossings, sample_at
from measure.wrdata import read_wrdata
from plot_step import corner_vdd

NAMES = ["v(outp)", "v(outn)", "v(vcm)", "v(clk)", "v(pd)", "v(ready)", "v(xdut.xcore.xota.n1p)",
         "v(xdut.xcore.xota.n1n)", "v(xdut.xcore.xota.s)", "v(xdut.xcore.xota.g)", "v(xdut.run)"]
DELAY = 40e-9
STEADY_AFTER = 2
LATE = 20e-9


def events(data, vdd, path):
    """Release, run and the first sample flagged ready, as wake_post.py takes them."""
    time = data["time"]
    release = crossings(time, data["v(pd)"], vdd / 2, "falling")
    if release.size != 1:
        raise MeasureError(f"{path}: pd falls {release.size} times, once expected")
    run = crossings(time, data["v(xdut.run)"], vdd / 2, "rising")
    if run.size == 0:
        raise MeasureError(f"{path}: run never rises")
    diff = data["v(outp)"] - data["v(outn)"]
    edges = readable_edges(time, data["v(clk)"], vdd, DELAY)
    flagged = flagged_edges(time, data["v(clk)"], data["v(ready)"], vdd, DELAY)
    if flagged.size <= STEADY_AFTER:
        raise MeasureError(f"{path}: only {flagged.size} samples flagged ready")
    steady = float(sample_at(time, diff, [flagged[STEADY_AFTER] + DELAY], "steady")[0])
    first = ready_sample(time, data["v(ready)"], diff, edges, steady, vdd, DELAY)
    return float(release[0]), float(run[0]), first


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", type=Path, help="a wake_RELEASE file of the wake bench")
    parser.add_argument("output", type=Path)
    parser.add_argument("--corner", required=True, help="the corner of the run, for its vdd")
    parser.add_argument("--title", required=True, help="the bench, corner and netlist that made the data")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "gensa.limits.toml",
                        help="the limits file that gives each corner's vdd")
    args = parser.parse_args()
    vdd = corner_vdd(args.corner, args.limits)
    data = read_wrdata(args.data, NAMES)
    release, run, first = events(data, vdd, args.data)
    time = data["time"]
    gate, source = data["v(xdut.xcore.xota.g)"], data["v(xdut.xcore.xota.s)"]
    tracking = [ramp_tracking(time, source, data[f"v(xdut.xcore.xota.{side})"], release, run, LATE)
                for side in ("n1p", "n1n")]
    largest, late = max(side.largest for side in tracking), max(side.late for side in tracking)
    print(f"ready after {(first.sample_time - release) * 1e9:.4g} ns, error {first.error_pct:.4g} %")
    print(f"|V(S) - V(n1)| after S is up at most {largest * 1e3:.4g} mV and {late * 1e3:.4g} mV from 20 ns later")

    nanoseconds = time * 1e9
    figure, (nodes, drive, output, logic) = plt.subplots(4, 1, sharex=True, figsize=(7.5, 6), dpi=100,
                                                         gridspec_kw={"height_ratios": [1.2, 1, 1, 0.55]})
    nodes.plot(nanoseconds, source, color="tab:orange", linewidth=2.2, label="S, M6r diode")
    nodes.plot(nanoseconds, data["v(xdut.xcore.xota.n1p)"], color="tab:blue", linewidth=1, label="n1p")
    nodes.plot(nanoseconds, data["v(xdut.xcore.xota.n1n)"], "--", color="navy", linewidth=1, label="n1n")
    nodes.plot(nanoseconds, gate, color="tab:green", linewidth=1.5, label="G, gate of Rc")
    nodes.set_ylabel("voltage (V)")
    nodes.legend(fontsize=8, loc="upper right", ncol=2)

    drive.plot(nanoseconds, data["v(xdut.xcore.xota.n1p)"] - gate, color="tab:blue", linewidth=1,
               label="V(n1p) - V(G), Rc M12")
    drive.plot(nanoseconds, source - gate, "--", color="tab:orange", linewidth=1.5, label="V(S) - V(G), Mrcr M16")
    drive.set_ylabel("source-gate (V)")
    drive.legend(fontsize=8, loc="lower right")

    output.plot(nanoseconds, data["v(outp)"], color="tab:red", linewidth=1, label="outp")
    output.plot(nanoseconds, data["v(outn)"], color="tab:purple", linewidth=1, label="outn")
    output.plot(nanoseconds, data["v(vcm)"], ":", color="grey", linewidth=1, label="vcm")
    output.plot(first.sample_time * 1e9, sample_at(time, data["v(outp)"], [first.sample_time], "outp")[0], "o",
                color="black", markersize=5)
    output.annotate(f"first ready sample, {(first.sample_time - release) * 1e9:.0f} ns after pd falls",
                    (first.sample_time * 1e9, sample_at(time, data["v(outp)"], [first.sample_time], "outp")[0]),
                    (-12, -6), textcoords="offset points", ha="right", va="top", fontsize=8)
    output.set_ylabel("output (V)")
    output.legend(fontsize=8, loc="lower left", ncol=3)

    signals = {"pd": "v(pd)", "run": "v(xdut.run)", "ready": "v(ready)"}
    for level, (name, column) in enumerate(reversed(signals.items())):
        logic.plot(nanoseconds, level + 0.7 * data[column] / vdd, color="black", linewidth=1)
    logic.set_yticks([0.35, 1.35, 2.35], list(reversed(signals)))
    logic.set_ylim(-0.2, 2.9)
    logic.set_xlabel("time (ns)")

    for axis in (nodes, drive, output, logic):
        for moment, name in ((release, "pd falls"), (run, "run rises"), (first.sample_time, "ready sample")):
            axis.axvline(moment * 1e9, color="black", linestyle=":", linewidth=0.8)
        axis.grid(alpha=0.3)
    for moment, name in ((release, "pd falls"), (run, "run rises"), (first.sample_time, "first ready sample")):
        nodes.text(moment * 1e9 + 3, 1.02, name, transform=nodes.get_xaxis_transform(), fontsize=8)
    nodes.set_title(args.title, fontsize=10, pad=16)
    output.set_xlim(0, nanoseconds[-1])
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        raise SystemExit(f"plot_wake: {error}")
