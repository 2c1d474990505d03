import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.rate import change_times, first_ready_sample, worst_change
from measure.waveform import MeasureError
from measure.wrdata import read_wrdata

NAMES = ["v(outp)", "v(outn)", "v(vcm)", "v(clk)", "v(ready)", "v(rate1)", "v(rate0)"]
CHANGES = 3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(folder / "rate_change.txt", NAMES)
    time = data["time"]
    try:
        changes = change_times(time, [data["v(rate1)"], data["v(rate0)"]], vdd)
        if len(changes) != CHANGES:
            raise MeasureError(f"{len(changes)} changes of the rate pins, the bench makes {CHANGES}")
        samples = []
        for change, end in zip(changes, changes[1:] + [float(time[-1])]):
            sample = first_ready_sample(time, data["v(clk)"], data["v(ready)"], data["v(outp)"], data["v(outn)"],
                                        data["v(vcm)"], change, end, vdd)
            print(f"change at {change * 1e9:.6g} ns to {1e-6 / sample.period:g} MS/s: ready after "
                  f"{sample.ready_time * 1e9:.4g} ns of {sample.budget * 1e9:.4g}, first sample "
                  f"{sample.error_pct:.4g} % off the last, common mode {sample.common_mode_mv:.4g} mV off vcm")
            samples.append(sample)
        worst = worst_change(samples)
    except MeasureError as error:
        raise SystemExit(f"rate_change: {error}")
    print(f"change_error_pct = {worst['error_pct']:.5g}")
    print(f"change_cm_mv = {worst['common_mode_mv']:.4g}")
    print(f"change_ready_ratio = {worst['ready_ratio']:.4g}")


if __name__ == "__main__":
    main()
