import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.rate import mode_period, read_delay
from measure.spectrum import falling_edges, flagged_edges, held_samples, sfdr_db
from measure.wrdata import read_wrdata
from stress_post import largest_device_voltage, largest_junction_bias

RECORD = 64
TONE_BIN = 31


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "sfdr.txt", ["v(outp)", "v(outn)", "v(clk)", "v(ready)"])
    time, vdd = data["time"], float(os.environ["SIGNOFF_VDD"])
    delay = read_delay(mode_period(falling_edges(time, data["v(clk)"], vdd)))
    ready = flagged_edges(time, data["v(clk)"], data["v(ready)"], vdd, delay)
    if ready.size < RECORD:
        raise SystemExit(f"only {ready.size} samples flagged ready, the record needs {RECORD}")
    record = ready[-RECORD:]
    samples = held_samples(time, data["v(outp)"] - data["v(outn)"], record, delay)
    print(f"record_first_edge_ns = {record[0] * 1e9:.6g}")
    print(f"amplitude_v = {(samples.max() - samples.min()) / 2:.5g}")
    volts, device, pair = largest_device_voltage(Path(os.environ["SIGNOFF_DIR"]) / "stress.txt")
    print(f"largest device voltage {volts:.4g} V on {device} {pair}")
    print(f"device_max_v = {volts:.5g}")
    volts, junction = largest_junction_bias(Path(os.environ["SIGNOFF_DIR"]) / "stress.txt")
    print(f"largest junction forward bias {volts * 1e3:.4g} mV at {junction}")
    print(f"junction_forward_mv = {volts * 1e3:.4g}")
    print(f"sfdr_db = {sfdr_db(samples, TONE_BIN):.5g}")


if __name__ == "__main__":
    main()
