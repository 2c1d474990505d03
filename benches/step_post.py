import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.settle import common_mode_error, settling_error_pct, slewing_time
from measure.spectrum import falling_edges, rising_edges
from measure.waveform import sample_at
from measure.wrdata import read_wrdata
from measure.stress import charge_per_edge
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
    if sample_at(time, data["v(ready)"], [last + DELAY], "ready")[0] < vdd / 2:
        raise SystemExit("the measured step is not a sample flagged ready")
    diff = data["v(outp)"] - data["v(outn)"]
    print(f"settle_pct = {settling_error_pct(time, diff, last, time[-1], DELAY):.5g}")
    common = common_mode_error(time, data["v(outp)"], data["v(outn)"], data["v(vcm)"], last + DELAY)
    print(f"output_cm_error_mv = {common * 1e3:.4g}")
    print(f"output_cm_offset_mv = {abs(common) * 1e3:.4g}")

    # SLEWING OF THE LAST STEP
    print(f"slewing_ns = {slewing_time(time, diff, last, diff[-1], DELAY) * 1e9:.4g}")
    window = (time >= last) & (time <= last + DELAY)
    rc_vds = np.maximum(np.abs(data["v(xdut.xcore.xota.n1p)"] - data["v(xdut.xcore.xota.zp)"]),
                        np.abs(data["v(xdut.xcore.xota.n1n)"] - data["v(xdut.xcore.xota.zn)"]))
    print(f"rc_vds_max_mv = {rc_vds[window].max() * 1e3:.4g}")
    # FORWARD BIAS OF THE CLAMP M3
    # The top plate dips below vdd at clock edges, which forward-biases the p+ diffusion of M3 on vdd
    # against its n-well on top. ijs and ijd are PSP's junction currents, positive when forward.
    switches = ("xinputp", "xflipp")
    currents = [f"@n.xdut.xcore.{switch}.xm3.nsg13_lv_pmos[{side}]" for switch in switches for side in ("ijs", "ijd")]
    junction = read_wrdata(folder / "junction.txt", ["v(clk)", "v(vdd)", "v(xdut.xcore.xinputp.top)",
                                                     "v(xdut.xcore.xflipp.top)"] + currents)
    clock_edges = np.sort(np.concatenate([falling_edges(junction["time"], junction["v(clk)"], vdd),
                                          rising_edges(junction["time"], junction["v(clk)"], vdd)]))
    clock_edges = np.concatenate([clock_edges, [junction["time"][-1]]])
    charge = max(charge_per_edge(junction["time"], junction[currents[2 * k]] + junction[currents[2 * k + 1]],
                                 clock_edges) for k in range(len(switches)))
    forward = max(float(np.max(junction["v(vdd)"] - junction[f"v(xdut.xcore.{switch}.top)"])) for switch in switches)
    print(f"m3_forward_mv = {forward * 1e3:.4g}")
    print(f"m3_junction_charge_fc = {charge * 1e15:.3g}")

    volts, device, pair = largest_device_voltage(folder / "stress.txt")
    print(f"largest device voltage {volts:.4g} V on {device} {pair}")
    print(f"device_max_v = {volts:.5g}")


if __name__ == "__main__":
    main()
