import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.settle import common_mode_error, settling_error_pct, slewing_time
from measure.rate import mode_period, read_delay
from measure.spectrum import falling_edges
from measure.waveform import sample_at
from measure.wrdata import read_wrdata
from stress_post import largest_device_voltage, largest_junction_bias, switch_nets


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
    period = mode_period(edges)
    delay = read_delay(period)
    if time[-1] - last < 300e-9:
        raise SystemExit(f"the last hold lasts {(time[-1] - last) * 1e9:.4g} ns, not the stretched 400 ns")
    if sample_at(time, data["v(ready)"], [last + delay], "ready")[0] < vdd / 2:
        raise SystemExit("the measured step is not a sample flagged ready")
    diff = data["v(outp)"] - data["v(outn)"]
    print(f"period_ns = {period * 1e9:.4g}")
    print(f"settle_pct = {settling_error_pct(time, diff, last, time[-1], delay):.5g}")
    # the early readings of the settling dip, at 10 MS/s only
    if period == 100e-9:
        for early in (20e-9, 30e-9):
            print(f"settle_{early * 1e9:.0f}ns_pct = {settling_error_pct(time, diff, last, time[-1], early):.5g}")
    common = common_mode_error(time, data["v(outp)"], data["v(outn)"], data["v(vcm)"], last + delay)
    print(f"output_cm_error_mv = {common * 1e3:.4g}")
    print(f"output_cm_offset_mv = {abs(common) * 1e3:.4g}")

    # SLEWING OF THE LAST STEP
    print(f"slewing_ns = {slewing_time(time, diff, last, diff[-1], delay) * 1e9:.4g}")
    window = (time >= last) & (time <= last + delay)
    rc_vds = np.maximum(np.abs(data["v(xdut.xcore.xota.n1p)"] - data["v(xdut.xcore.xota.zp)"]),
                        np.abs(data["v(xdut.xcore.xota.n1n)"] - data["v(xdut.xcore.xota.zn)"]))
    print(f"rc_vds_max_mv = {rc_vds[window].max() * 1e3:.4g}")
    # FORWARD BIAS OF THE CLAMP M3
    # The top plate dips below vdd at clock edges, which forward-biases the p+ diffusion of M3 on vdd
    # against its n-well on top.
    stress = switch_nets(folder / "stress.txt")
    forward = max(float(np.max(nets["vdd"] - nets["top"])) for nets in stress.values())
    print(f"m3_forward_mv = {forward * 1e3:.4g}")

    volts, device, pair = largest_device_voltage(folder / "stress.txt")
    print(f"largest device voltage {volts:.4g} V on {device} {pair}")
    print(f"device_max_v = {volts:.5g}")
    volts, junction = largest_junction_bias(folder / "stress.txt")
    print(f"largest junction forward bias {volts * 1e3:.4g} mV at {junction}")
    print(f"junction_forward_mv = {volts * 1e3:.4g}")


if __name__ == "__main__":
    main()
