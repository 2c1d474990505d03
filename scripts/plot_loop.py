import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.loop import phase_margin
from measure.waveform import MeasureError
from measure.wrdata import read_wrdata

LOWEST = 10e3
LIMIT_DEG = 60
TICKS = {1e4: "10k", 1e5: "100k", 1e6: "1M", 1e7: "10M", 1e8: "100M", 1e9: "1G", 1e10: "10G"}


def loop_ratio(path):
    """Frequency and complex return ratio of the differential loop, as loop_post.py reads them."""
    data = read_wrdata(path, ["dm"])
    frequency, ratio = data["frequency"], data["dm"]
    if frequency[0] != LOWEST:
        raise MeasureError(f"{path} starts at {frequency[0]:.4g} Hz, expected {LOWEST:.4g} Hz")
    if not np.iscomplexobj(ratio):
        raise MeasureError(f"{path}: dm is real, a complex return ratio was expected")
    return frequency, ratio


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("data", type=Path, help="loop_dm.txt of the loop bench")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", required=True, help="the bench, corner and netlist that made the data")
    args = parser.parse_args()

    frequency, ratio = loop_ratio(args.data)
    margin = phase_margin(frequency, ratio)
    if margin.dc_sign != 1:
        raise MeasureError(f"{args.data}: real(T) < 0 at {LOWEST:.4g} Hz, positive feedback")
    gain_db = 20 * np.log10(np.abs(ratio))
    phase_deg = np.degrees(np.unwrap(np.angle(ratio)))
    unity_mhz = margin.unity_hz / 1e6
    print(f"pm_deg = {margin.pm_deg:.4g}")
    print(f"unity_mhz = {unity_mhz:.4g}")
    print(f"dc_gain_db = {gain_db[0]:.4g}")

    megahertz = frequency / 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.5, 5.4), dpi=100)
    top.semilogx(megahertz, gain_db, color="black")
    top.axhline(0, color="grey", linewidth=0.8)
    top.plot(unity_mhz, 0, "o", color="crimson")
    top.annotate(f"crossover {unity_mhz:.3g} MHz", (unity_mhz, 0), (12, 14), textcoords="offset points",
                 color="crimson", fontsize=9)
    top.annotate(f"{gain_db[0]:.1f} dB at 10 kHz", (megahertz[0], gain_db[0]), (4, -16), textcoords="offset points",
                 fontsize=9)
    top.set_ylabel("|T| (dB)")
    top.set_title(args.title, fontsize=10)
    top.grid(alpha=0.3, which="both")

    crossover_phase = margin.pm_deg - 180
    bottom.semilogx(megahertz, phase_deg, color="black")
    bottom.axhline(-180, color="grey", linewidth=0.8)
    bottom.axhline(LIMIT_DEG - 180, color="crimson", linestyle="--", linewidth=1)
    bottom.text(megahertz[0] * 1.3, LIMIT_DEG - 180 + 4, "limit: margin 60 deg", color="crimson", fontsize=9)
    bottom.vlines(unity_mhz, -180, crossover_phase, color="crimson", linewidth=2)
    bottom.plot(unity_mhz, crossover_phase, "o", color="crimson")
    bottom.annotate(f"phase margin {margin.pm_deg:.1f} deg", (unity_mhz, crossover_phase), (12, 4),
                    textcoords="offset points", color="crimson", fontsize=9)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xticks([hertz / 1e6 for hertz in TICKS], list(TICKS.values()))
    bottom.set_yticks(np.arange(-270, 91, 45))
    bottom.set_ylim(max(-270, phase_deg.min() - 10), min(90, phase_deg.max() + 10))
    bottom.grid(alpha=0.3, which="both")
    bottom.set_xlim(megahertz[0], megahertz[-1])
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        raise SystemExit(f"plot_loop: {error}")
