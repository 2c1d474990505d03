import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spectrum import amplitudes, flagged_edges, held_samples, sfdr_db
from measure.waveform import MeasureError
from measure.wrdata import read_wrdata
from plot_step import corner_vdd

RECORD = 64
TONE_BIN = 31
DELAY = 40e-9
LIMIT_DB = 60
FLOOR_DBC = -120
HARMONICS = range(2, 10)


def folded_bin(harmonic):
    """Bin of a harmonic of the tone after folding into 0..RECORD/2."""
    index = harmonic * TONE_BIN % RECORD
    return min(index, RECORD - index)


def record(path, vdd):
    """Hold edges and held samples of the record, as sfdr_post.py picks them."""
    data = read_wrdata(path, ["v(outp)", "v(outn)", "v(clk)", "v(ready)"])
    time = data["time"]
    ready = flagged_edges(time, data["v(clk)"], data["v(ready)"], vdd, DELAY)
    if ready.size < RECORD:
        raise MeasureError(f"{path}: only {ready.size} samples flagged ready, the record needs {RECORD}")
    chosen = ready[-RECORD:]
    return chosen, held_samples(time, data["v(outp)"] - data["v(outn)"], chosen, DELAY)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", type=Path, help="sfdr.txt of the sfdr bench")
    parser.add_argument("output", type=Path)
    parser.add_argument("--corner", required=True, help="the corner of the run, for its vdd")
    parser.add_argument("--title", required=True, help="the bench, corner and netlist that made the data")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "gensa.limits.toml",
                        help="the limits file that gives each corner's vdd")
    args = parser.parse_args()

    edges, samples = record(args.data, corner_vdd(args.corner, args.limits))
    sfdr = sfdr_db(samples, TONE_BIN)
    spectrum = amplitudes(samples)
    level = 20 * np.log10(np.maximum(spectrum / spectrum[TONE_BIN], 10 ** (FLOOR_DBC / 20)))
    others = level.copy()
    others[[0, TONE_BIN]] = FLOOR_DBC
    spur = int(np.argmax(others))
    rate_mhz = 1e-6 / np.mean(np.diff(edges))
    bins = np.arange(1, spectrum.size)
    megahertz = bins * rate_mhz / RECORD
    print(f"record_first_edge_ns = {edges[0] * 1e9:.6g}")
    print(f"amplitude_v = {(samples.max() - samples.min()) / 2:.5g}")
    print(f"sfdr_db = {sfdr:.5g}")
    print(f"largest spur in bin {spur}, {megahertz[spur - 1]:.4g} MHz")

    figure, axis = plt.subplots(figsize=(7.5, 4.4), dpi=100)
    axis.vlines(megahertz, FLOOR_DBC, level[1:], color="black", linewidth=1.5)
    axis.plot(megahertz, level[1:], "o", color="black", markersize=3)
    axis.plot(megahertz[TONE_BIN - 1], 0, "o", color="tab:blue", markersize=6)
    axis.plot(megahertz[spur - 1], level[spur], "o", color="crimson", markersize=6)
    axis.axhline(-sfdr, color="crimson", linestyle=":", linewidth=1)
    axis.axhline(-LIMIT_DB, color="crimson", linestyle="--", linewidth=1)
    axis.text(0.2, -LIMIT_DB + 2, "limit: SFDR 60 dB", color="crimson", fontsize=9)
    axis.annotate("", (megahertz[spur - 1] + 0.1, 0), (megahertz[spur - 1] + 0.1, -sfdr),
                  arrowprops={"arrowstyle": "<->", "color": "crimson"})
    axis.text(megahertz[spur - 1] + 0.2, -sfdr / 2, f"SFDR {sfdr:.1f} dB", color="crimson", fontsize=10)
    axis.text(megahertz[TONE_BIN - 1], 3, f"tone, bin {TONE_BIN}", color="tab:blue", fontsize=9, ha="right")
    for harmonic in HARMONICS:
        index = folded_bin(harmonic)
        axis.text(megahertz[index - 1], level[index] + 2, f"H{harmonic}", color="dimgrey", fontsize=8, ha="center")
    axis.set_xlim(0, rate_mhz / 2 + 0.1)
    axis.set_ylim(FLOOR_DBC, 12)
    axis.set_xlabel(f"frequency (MHz), {RECORD} held samples at {rate_mhz:.4g} MS/s")
    axis.set_ylabel("level against the tone (dBc)")
    axis.set_title(args.title, fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        raise SystemExit(f"plot_spectrum: {error}")
