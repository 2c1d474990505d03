import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.settle import settling_error_pct
from measure.spectrum import falling_edges
from measure.waveform import crossings
from measure.wrdata import read_wrdata
from stress_post import largest_device_voltage

DELAY = 40e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(outp)", "v(outn)", "v(vcm)", "v(clk)", "v(ready)", "v(xdut.xcore.xota.n1p)", "v(xdut.xcore.xota.zp)",
             "v(xdut.xcore.xota.n1n)", "v(xdut.xcore.xota.zn)"]
    data = read_wrdata(folder / "step.txt", names)
    time = data["time"]
    edges = falling_edges(time, data["v(clk)"], vdd)
    if edges.size < 2:
        raise SystemExit("the clock has fewer than two falling edges")
    last = edges[-1]
    if time[-1] - last < 300e-9:
        raise SystemExit(f"the last hold lasts {(time[-1] - last) * 1e9:.4g} ns, not the stretched 400 ns")
    diff = data["v(outp)"] - data["v(outn)"]
    print(f"settle_pct = {settling_error_pct(time, diff, last, time[-1], DELAY):.5g}")
    common = (data["v(outp)"] + data["v(outn)"]) / 2 - data["v(vcm)"]
    print(f"output_cm_error_mv = {np.interp(last + DELAY, time, common) * 1e3:.4g}")

    # SLEWING OF THE LAST STEP
    window = (time >= last) & (time <= last + DELAY)
    final = diff[-1]
    start = np.interp(last, time, diff)
    target = start + 0.9 * (final - start)
    slewing = crossings(time[window], diff[window], target, "both")
    if slewing.size == 0:
        raise SystemExit("the output never reaches 90% of its step within 40 ns")
    print(f"slewing_ns = {(slewing[0] - last) * 1e9:.4g}")
    rc_vds = np.maximum(np.abs(data["v(xdut.xcore.xota.n1p)"] - data["v(xdut.xcore.xota.zp)"]),
                        np.abs(data["v(xdut.xcore.xota.n1n)"] - data["v(xdut.xcore.xota.zn)"]))
    print(f"rc_vds_max_mv = {rc_vds[window].max() * 1e3:.4g}")
    volts, device, pair = largest_device_voltage(folder / "stress.txt")
    print(f"largest device voltage {volts:.4g} V on {device} {pair}")
    print(f"device_max_v = {volts:.5g}")


if __name__ == "__main__":
    main()
