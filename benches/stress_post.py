import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.junction import largest_forward_bias
from measure.stress import largest_voltage
from measure.wrdata import read_wrdata

NETS = ["gate", "top", "bottom", "link", "cascode", "close", "release", "open"]
SWITCHES = {"xflipp": "v(outp)", "xinputp": "v(inp)"}


def switch_nets(path):
    """Waveforms of every net of the p-side input and flip-around switches, by switch."""
    wanted = ["v(vdd)", "v(xdut.xcore.botp)"] + list(SWITCHES.values())
    wanted += [f"v(xdut.xcore.{switch}.{net})" for switch in SWITCHES for net in NETS]
    data = read_wrdata(path, wanted)
    switches = {}
    for switch, signal in SWITCHES.items():
        nets = {net: data[f"v(xdut.xcore.{switch}.{net})"] for net in NETS}
        switches[switch] = nets | {"a": data[signal], "b": data["v(xdut.xcore.botp)"], "vdd": data["v(vdd)"]}
    return switches


def largest_device_voltage(path):
    """Largest voltage across any device of the p-side input and flip-around switches."""
    worst = (-1.0, "", "")
    for switch, nets in switch_nets(path).items():
        volts, device, pair = largest_voltage(nets)
        if volts > worst[0]:
            worst = (volts, f"{switch}.{device}", "-".join(pair))
    return worst


def largest_junction_bias(path):
    """Largest forward bias of any isolated-well junction of the p-side input and flip-around switches."""
    worst = (-float("inf"), "")
    for switch, nets in switch_nets(path).items():
        volts, junction = largest_forward_bias(nets)
        if volts > worst[0]:
            worst = (volts, f"{switch} {junction}")
    return worst


if __name__ == "__main__":
    volts, device, pair = largest_device_voltage(Path(os.environ["SIGNOFF_DIR"]) / sys.argv[1])
    print(f"largest device voltage {volts:.4g} V on {device} {pair}")
    print(f"device_max_v = {volts:.5g}")
    volts, junction = largest_junction_bias(Path(os.environ["SIGNOFF_DIR"]) / sys.argv[1])
    print(f"largest junction forward bias {volts * 1e3:.4g} mV at {junction}")
    print(f"junction_forward_mv = {volts * 1e3:.4g}")
