import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.bias import SHARES, divider_shifts, mirror_errors
from measure.waveform import MeasureError
from measure.wrdata import read_wrdata

VCMIN_SHARE = 0.30


def main():
    wanted = ["v(vdd)"] + [f"unit_{mode}" for mode in SHARES] + [f"v(vcmin_{mode})" for mode in SHARES]
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "bias_alone.txt", wanted)
    if data["v(vdd)"].size != 1:
        raise MeasureError(f"{data['v(vdd)'].size} rows where one operating point has one")
    vdd = float(data["v(vdd)"][0])
    mirror = mirror_errors({mode: data[f"unit_{mode}"] for mode in SHARES})
    divider = divider_shifts({mode: data[f"v(vcmin_{mode})"] for mode in SHARES})
    for mode in SHARES:
        line = (f"# {mode}: unit {data[f'unit_{mode}'][0] * 1e6:.4f} uA, error {mirror.each[mode]:+.3f} %, "
                f"vcmin {data[f'v(vcmin_{mode})'][0]:.5f} V, shift {divider.each[mode] * 1e3:+.3f} mV")
        if f"v(vctrl_{mode})" in data:
            line += f", vctrl {data[f'v(vctrl_{mode})'][0]:.4f} V"
        print(line)
    print(f"unit_nominal_ua = {data['unit_nominal'][0] * 1e6:.5g}")
    print(f"mirror_ratio_error_pct = {abs(mirror.value):.4g}")
    print(f"mirror_ratio_error_signed_pct = {mirror.value:.4g}")
    print(f"# worst mirror ratio in {mirror.mode}")
    print(f"vcmin_shift_mv = {abs(divider.value) * 1e3:.4g}")
    print(f"vcmin_shift_signed_mv = {divider.value * 1e3:.4g}")
    print(f"# worst vcmin shift in {divider.mode}")
    print(f"vcmin_offset_mv = {(data['v(vcmin_nominal)'][0] - VCMIN_SHARE * vdd) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        raise SystemExit(f"bias_alone: {error}")
