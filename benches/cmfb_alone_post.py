import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.sensing import sensing, settled_levels
from measure.waveform import MeasureError
from measure.wrdata import read_wrdata


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "cmfb_alone.txt", ["sensed", "common", "difference"])
    settings = settled_levels(data["common"], data["difference"], data["sensed"])
    for setting in settings:
        print(f"# common {setting.common:+.4f} V, difference {setting.difference:+.4f} V: "
              f"sensed {setting.sensed * 1e3:+.4f} mV, last change {setting.change * 1e6:+.3g} uV")
    figures = sensing(settings)
    print(f"sense_gain = {figures.gain:.5g}")
    print(f"sense_offset_mv = {figures.offset * 1e3:.4g}")
    print(f"sense_shift_mv = {abs(figures.shift) * 1e3:.4g}")
    print(f"sense_shift_signed_mv = {figures.shift * 1e3:.4g}")
    print(f"sense_shift_at_v = {figures.shift_difference:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        raise SystemExit(f"cmfb_alone: {error}")
