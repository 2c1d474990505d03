import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.junction import largest_forward_bias
from measure.spectrum import falling_edges, held_samples, sfdr_db
from measure.waveform import MeasureError
from measure.wrdata import read_wrdata

RECORD = 64
TONE_BIN = 31
NETS = ["bottom", "cascode", "gate", "link"]


def main():
    wanted = ["v(on)", "v(b)", "v(a)", "v(vdd)"] + [f"v(xdut.{net})" for net in NETS]
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "bootswitch_alone.txt", wanted)
    time, vdd = data["time"], float(os.environ["SIGNOFF_VDD"])
    edges = falling_edges(time, data["v(on)"], vdd)
    if edges.size < RECORD:
        raise MeasureError(f"only {edges.size} falling edges of on, the record needs {RECORD}")
    record = edges[-RECORD:]
    samples = held_samples(time, data["v(b)"], record, 0.0)
    print(f"record_first_edge_ns = {record[0] * 1e9:.6g}")
    print(f"amplitude_v = {(samples.max() - samples.min()) / 2:.5g}")
    print(f"tracking_sfdr_db = {sfdr_db(samples, TONE_BIN):.5g}")
    nets = {net: data[f"v(xdut.{net})"] for net in NETS}
    nets |= {"a": data["v(a)"], "b": data["v(b)"], "vdd": data["v(vdd)"]}
    volts, junction = largest_forward_bias(nets)
    print(f"largest junction forward bias {volts * 1e3:.4g} mV at {junction}")
    print(f"junction_forward_mv = {volts * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        raise SystemExit(f"bootswitch_alone: {error}")
