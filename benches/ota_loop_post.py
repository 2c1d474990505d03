import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.loop import phase_margin
from measure.waveform import MeasureError
from measure.wrdata import read_wrdata

LOWEST = 10e3


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "ota_loop_dm.txt", ["dm"])
    frequency = data["frequency"]
    if frequency[0] != LOWEST:
        raise MeasureError(f"ota_loop_dm.txt starts at {frequency[0]:.4g} Hz, expected {LOWEST:.4g} Hz")
    margin = phase_margin(frequency, data["dm"])
    print(f"pm_deg = {margin.pm_deg if margin.dc_sign == 1 else 0.0:.4g}")
    print(f"unity_mhz = {margin.unity_hz / 1e6:.4g}")
    print(f"dc_gain_db = {20 * np.log10(abs(data['dm'][0])):.4g}")
    print(f"dc_sign = {margin.dc_sign}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        raise SystemExit(f"ota_loop: {error}")
