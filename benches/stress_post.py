import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.stress import largest_voltage
from measure.wrdata import read_wrdata

NETS = ["gate", "top", "bottom", "link", "cascode", "close", "release", "open"]
SWITCHES = {"xflipp": "v(outp)", "xinputp": "v(inp)"}


def largest_device_voltage(path):
    """Largest voltage across any device of the p-side input and flip-around switches."""
    wanted = ["v(vdd)", "v(xdut.xcore.botp)"] + list(SWITCHES.values())
    wanted += [f"v(xdut.xcore.{switch}.{net})" for switch in SWITCHES for net in NETS]
    data = read_wrdata(path, wanted)
    worst = (-1.0, "", "")
    for switch, signal in SWITCHES.items():
        nets = {net: data[f"v(xdut.xcore.{switch}.{net})"] for net in NETS}
        nets |= {"a": data[signal], "b": data["v(xdut.xcore.botp)"], "vdd": data["v(vdd)"]}
        volts, device, pair = largest_voltage(nets)
        if volts > worst[0]:
            worst = (volts, f"{switch}.{device}", "-".join(pair))
    return worst


if __name__ == "__main__":
    volts, device, pair = largest_device_voltage(Path(os.environ["SIGNOFF_DIR"]) / sys.argv[1])
    print(f"largest device voltage {volts:.4g} V on {device} {pair}")
    print(f"device_max_v = {volts:.5g}")
