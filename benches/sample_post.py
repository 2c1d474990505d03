import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.spectrum import flagged_edges
from measure.waveform import sample_at
from measure.wrdata import read_wrdata

LEVELS = 5
DELAY = 40e-9


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "sample.txt", ["v(outp)", "v(outn)", "v(clk)", "v(ready)", "v(inputp)", "v(inputn)"])
    time = data["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    flagged = flagged_edges(time, data["v(clk)"], data["v(ready)"], vdd, DELAY)
    if flagged.size != LEVELS:
        raise SystemExit(f"expected {LEVELS} samples flagged ready, found {flagged.size}")
    held = sample_at(time, data["v(outp)"] - data["v(outn)"], flagged + DELAY, "output")
    applied = sample_at(time, data["v(inputp)"] - data["v(inputn)"], flagged, "input")
    errors = [abs(out - vin) / abs(vin) * 100 for out, vin in zip(held, applied) if abs(vin) > 0.05]
    zeros = [out for out, vin in zip(held, applied) if abs(vin) <= 0.05]
    if len(errors) != LEVELS - 1 or len(zeros) != 1:
        raise SystemExit(f"expected four nonzero levels and one zero level, found inputs {applied}")
    for vin, out in zip(applied, held):
        print(f"level {vin:+.4f} V held {out:+.5f} V")
    print(f"error_pct = {max(errors):.5g}")
    print(f"zero_offset_mv = {zeros[0] * 1e3:.5g}")

    # INPUT PAIR HEADROOM IN HOLD
    pair = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "pair.txt",
                       ["v(xdut.xcore.xota.tail)", "v(xdut.xcore.xota.n1p)", "v(xdut.xcore.xota.n1n)"])
    tail = sample_at(pair["time"], pair["v(xdut.xcore.xota.tail)"], flagged + DELAY, "tail")
    drains = [sample_at(pair["time"], pair[f"v(xdut.xcore.xota.{net})"], flagged + DELAY, net) for net in ("n1p", "n1n")]
    print(f"pair_vds_min_v = {min(float((tail - drain).min()) for drain in drains):.4g}")


if __name__ == "__main__":
    main()
