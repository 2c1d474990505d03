import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.loop import phase_margin, relative_change
from measure.waveform import MeasureError
from measure.wrdata import read_wrdata

LOWEST = 10e3
RON_TOLERANCE = 0.25
CURRENT_TOLERANCE = 0.05


def loop(folder, name):
    data = read_wrdata(folder / f"loop_{name}.txt", [name])
    frequency = data["frequency"]
    if frequency[0] != LOWEST:
        raise MeasureError(f"loop_{name}.txt starts at {frequency[0]:.4g} Hz, expected {LOWEST:.4g} Hz")
    return frequency, data[name]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    operating = read_wrdata(folder / "loop_op.txt", ["ron_op_ohm", "ron_tran_ohm", "boost_v"])
    current = read_wrdata(folder / "loop_current.txt", ["supply_op_ua", "supply_tran_ua", "ota_tran_ua", "ctrl_op_v",
                                                         "ctrl_tran_v", "ph2_end_v"])
    ron_op = float(operating["ron_op_ohm"][0])
    ron_tran = float(operating["ron_tran_ohm"][0])
    boost = float(operating["boost_v"][0])
    if boost <= 0:
        raise SystemExit(f"the lone bootswitch gave no boost ({boost:.4g} V)")
    if not (ron_op > 0 and ron_tran > 0):
        raise SystemExit(f"switch on-resistance not positive: op {ron_op:.4g} Ohm, transient {ron_tran:.4g} Ohm")
    if abs(ron_op - ron_tran) > RON_TOLERANCE * ron_tran:
        raise SystemExit(f"flip-around switch on-resistance in the op ({ron_op:.4g} Ohm) differs from the lone "
                         f"bootswitch transient ({ron_tran:.4g} Ohm) by more than {RON_TOLERANCE:.0%}")

    # SUPPLY CURRENT AGAINST A SETTLED HOLD
    vdd = float(os.environ["SIGNOFF_VDD"])
    if float(current["ph2_end_v"][0]) < vdd / 2:
        raise SystemExit("the whole-circuit transient does not end in hold")
    supply_op, supply_tran = float(current["supply_op_ua"][0]), float(current["supply_tran_ua"][0])
    change = relative_change(supply_op, supply_tran, "supply current")
    print(f"supply_op_ua = {supply_op:.5g}")
    print(f"supply_tran_ua = {supply_tran:.5g}")
    print(f"ota_tran_ua = {float(current['ota_tran_ua'][0]):.5g}")
    print(f"supply_current_change_pct = {change * 100:.3g}")
    print(f"ctrl_change_mv = {(float(current['ctrl_op_v'][0]) - float(current['ctrl_tran_v'][0])) * 1e3:.3g}")
    if abs(change) > CURRENT_TOLERANCE:
        raise SystemExit(f"supply current in the op ({supply_op:.4g} uA) differs from a settled hold transient "
                         f"({supply_tran:.4g} uA) by more than {CURRENT_TOLERANCE:.0%}")

    frequency, differential = loop(folder, "dm")
    margin = phase_margin(frequency, differential)
    pm = margin.pm_deg if margin.dc_sign == 1 else 0.0

    cm_frequency, common = loop(folder, "cm")
    cm_sign = 1 if common[0].real > 0 else -1
    if cm_sign == 1:
        cm_margin = phase_margin(cm_frequency, common).pm_deg
    else:
        cm_margin = 0.0

    cm1_frequency, first = loop(folder, "cm1")
    cm1_margin = phase_margin(cm1_frequency, first)

    print(f"pm_deg = {pm:.4g}")
    print(f"unity_mhz = {margin.unity_hz / 1e6:.4g}")
    print(f"dc_gain_db = {20 * np.log10(abs(differential[0])):.4g}")
    print(f"cm_pm_deg = {cm_margin:.4g}")
    print(f"cm_dc_sign = {cm_sign}")
    print(f"cm_dc_gain_db = {20 * np.log10(abs(common[0])):.4g}")
    print(f"cm1_pm_deg = {cm1_margin.pm_deg:.4g}")
    print(f"cm1_unity_mhz = {cm1_margin.unity_hz / 1e6:.4g}")
    print(f"cm1_dc_sign = {cm1_margin.dc_sign}")
    print(f"cm1_dc_gain_db = {20 * np.log10(abs(first[0])):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        raise SystemExit(f"loop: {error}")
