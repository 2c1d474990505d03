import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.noise import integrated_rms, root_sum_square
from measure.waveform import MeasureError
from measure.wrdata import read_wrdata

SAMPLED_UPPER = 100e9
HOLD_UPPER = 1e9
OFFSET_LIMIT = 10e-3
COMMON_LIMIT = 50e-3


def part(folder, name, upper):
    data = read_wrdata(folder / f"noise_{name}.txt", ["onoise_spectrum"])
    frequency = data["frequency"]
    if abs(frequency[-1] - upper) > 1e-6 * upper:
        raise MeasureError(f"noise_{name}.txt ends at {frequency[-1]:.4g} Hz, expected {upper:.4g} Hz")
    return integrated_rms(frequency, data["onoise_spectrum"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    operating = read_wrdata(folder / "noise_op.txt", ["offset_v", "outcm_v"])
    offset = float(operating["offset_v"][0])
    common = float(operating["outcm_v"][0])
    if abs(offset) > OFFSET_LIMIT or abs(common) > COMMON_LIMIT:
        raise SystemExit(f"hold operating point off: output offset {offset:.4g} V, common mode {common:+.4g} V from vcm")
    sampled = part(folder, "sampled", SAMPLED_UPPER)
    hold = part(folder, "hold", HOLD_UPPER)
    print(f"sampled_uvrms = {sampled * 1e6:.4g}")
    print(f"hold_uvrms = {hold * 1e6:.4g}")
    print(f"out_uvrms = {root_sum_square(sampled, hold) * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        raise SystemExit(f"noise: {error}")
