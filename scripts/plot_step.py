import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.settle import settling_error_pct
from measure.spectrum import falling_edges
from measure.waveform import MeasureError, sample_at
from measure.wrdata import read_wrdata

DELAY = 40e-9
LIMIT_PCT = 0.1
SPAN = 60e-9
FLOOR_PCT = 1e-4
NAMES = ["v(outp)", "v(outn)", "v(clk)", "v(ready)"]
COLOURS = {"typical": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:cyan",
           "fast_hot": "tab:orange"}


def corner_vdd(corner, limits):
    """Supply of a named corner in the limits file."""
    path = Path(limits)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open("rb") as handle:
        corners = {entry.get("name"): entry for entry in tomllib.load(handle).get("corner", [])}
    if corner not in corners or "vdd" not in corners[corner]:
        raise MeasureError(f"{path}: no corner {corner!r} with a vdd, only {', '.join(map(str, corners))}")
    return float(corners[corner]["vdd"])


def named_inputs(pairs):
    """CORNER=FILE arguments as (corner, path) pairs."""
    result = []
    for pair in pairs:
        corner, separator, path = pair.partition("=")
        if not separator or not corner or not path:
            raise MeasureError(f"{pair!r} is not CORNER=FILE")
        result.append((corner, Path(path)))
    return result


def settling_curve(time, diff, edge, final_time):
    """Time from the edge and the error against the value at final_time in %, up to SPAN after the edge."""
    final = float(sample_at(time, diff, [final_time], "final value")[0])
    if final == 0:
        raise MeasureError("final value is zero")
    window = (time >= edge) & (time <= edge + SPAN)
    return time[window] - edge, (diff[window] - final) / abs(final) * 100


def last_step(path, vdd):
    """Hold edge, time and differential output of the last step, as step_post.py takes them."""
    data = read_wrdata(path, NAMES)
    time = data["time"]
    edges = falling_edges(time, data["v(clk)"], vdd)
    if edges.size < 2:
        raise MeasureError(f"{path}: the clock has fewer than two falling edges")
    last = float(edges[-1])
    if time[-1] - last < 300e-9:
        raise MeasureError(f"{path}: the last hold lasts {(time[-1] - last) * 1e9:.4g} ns, not the stretched 400 ns")
    if sample_at(time, data["v(ready)"], [last + DELAY], "ready")[0] < vdd / 2:
        raise MeasureError(f"{path}: the measured step is not a sample flagged ready")
    return last, time, data["v(outp)"] - data["v(outn)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=Path)
    parser.add_argument("runs", nargs="+", help="CORNER=FILE, a step.txt of the step bench at that corner")
    parser.add_argument("--title", required=True, help="the bench, run and netlist that made the data")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "gensa.limits.toml",
                        help="the limits file that gives each corner's vdd")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(7.5, 4.8), dpi=100)
    for corner, path in named_inputs(args.runs):
        edge, time, diff = last_step(path, corner_vdd(corner, args.limits))
        figure_pct = settling_error_pct(time, diff, edge, time[-1], DELAY)
        since, error = settling_curve(time, diff, edge, time[-1])
        print(f"{corner}: settle_pct = {figure_pct:.5g}")
        colour = COLOURS.get(corner)
        axis.semilogy(since * 1e9, np.maximum(np.abs(error), FLOOR_PCT), color=colour, linewidth=1.2,
                      label=f"{corner}, {figure_pct:.3g} % at 40 ns")
        axis.plot(DELAY * 1e9, max(figure_pct, FLOOR_PCT), "o", color=colour, markersize=5)
    axis.axhline(LIMIT_PCT, color="crimson", linestyle="--", linewidth=1)
    axis.text(1, LIMIT_PCT * 1.2, "limit 0.1 % at 40 ns", color="crimson", fontsize=9)
    axis.axvline(DELAY * 1e9, color="grey", linestyle=":", linewidth=1)
    axis.text(DELAY * 1e9 + 0.5, 1.4 * FLOOR_PCT, "40 ns", color="grey", fontsize=9)
    axis.set_xlim(0, SPAN * 1e9)
    axis.set_ylim(FLOOR_PCT, 200)
    axis.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_xlabel("time from the last hold edge (ns)")
    axis.set_ylabel("|error| against the final value (%)")
    axis.set_title(args.title, fontsize=10)
    axis.legend(fontsize=9, loc="upper right")
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        raise SystemExit(f"plot_step: {error}")
