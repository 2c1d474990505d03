import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.cmfb import capacitor_change
from measure.ramp import largest_excursion, ramp_tracking
from measure.settle import ready_sample
from measure.spectrum import falling_edges, flagged_edges, readable_edges
from measure.waveform import crossings, sample_at
from measure.wrdata import read_wrdata
from stress_post import largest_device_voltage

RELEASES = ["1n", "51n", "49n"]
DELAY = 40e-9
STEADY_AFTER = 2
LATE = 20e-9
TRACK_END = 0.5e-9
BEFORE_RELEASE = 1e-9
PLATES = {"outp": "v(outp)", "outn": "v(outn)", "sense": "v(xdut.xcore.xcmfb.sense)", "ap": "v(xdut.xcore.xcmfb.ap)",
          "bp": "v(xdut.xcore.xcmfb.bp)", "an": "v(xdut.xcore.xcmfb.an)", "bn": "v(xdut.xcore.xcmfb.bn)"}


def one_release(path, vdd):
    names = ["v(outp)", "v(outn)", "v(vcm)", "v(clk)", "v(pd)", "v(ready)", "v(xdut.xcore.xota.n1p)",
             "v(xdut.xcore.xota.n1n)", "v(xdut.xcore.xota.s)", "v(xdut.xcore.xota.g)", "v(xdut.run)"]
    data = read_wrdata(path, names)
    time = data["time"]
    release = crossings(time, data["v(pd)"], vdd / 2, "falling")
    if release.size != 1:
        raise SystemExit(f"{path.name}: pd falls {release.size} times, once expected")
    release = release[0]
    diff = data["v(outp)"] - data["v(outn)"]
    edges = readable_edges(time, data["v(clk)"], vdd, DELAY)
    flagged = flagged_edges(time, data["v(clk)"], data["v(ready)"], vdd, DELAY)
    if flagged.size <= STEADY_AFTER:
        raise SystemExit(f"{path.name}: only {flagged.size} samples flagged ready")
    steady = float(sample_at(time, diff, [flagged[STEADY_AFTER] + DELAY], "steady")[0])
    first = ready_sample(time, data["v(ready)"], diff, edges, steady, vdd, DELAY)

    # BIAS RAMP, FROM RELEASE TO THE FIRST HOLD
    run = crossings(time, data["v(xdut.run)"], vdd / 2, "rising")
    if run.size == 0:
        raise SystemExit(f"{path.name}: run never rises")
    sides = [ramp_tracking(time, data["v(xdut.xcore.xota.s)"], data[f"v(xdut.xcore.xota.{side})"], release, run[0], LATE)
             for side in ("n1p", "n1n")]
    largest, late = max(side.largest for side in sides), max(side.late for side in sides)
    excursion = largest_excursion(time, data["v(outp)"], data["v(outn)"], data["v(vcm)"], release, first.edge)
    return (first.sample_time - release, first.error_pct, largest, excursion,
            data["v(xdut.xcore.xota.g)"][time > run[0]].min(), late)


def cmfb_change(path, vdd):
    """Largest CMFB capacitor changes from just before the release to the end of reset and of the first track phase."""
    data = read_wrdata(path, ["v(clk)", "v(pd)", "v(xdut.run)", *PLATES.values()])
    time = data["time"]
    release = crossings(time, data["v(pd)"], vdd / 2, "falling")
    if release.size != 1:
        raise SystemExit(f"{path.name}: pd falls {release.size} times, once expected")
    run = crossings(time, data["v(xdut.run)"], vdd / 2, "rising")
    if run.size == 0:
        raise SystemExit(f"{path.name}: run never rises")
    edges = falling_edges(time, data["v(clk)"], vdd)
    ends = edges[edges > run[0]]
    if ends.size == 0:
        raise SystemExit(f"{path.name}: no hold edge after run rises")
    nets = {plate: data[column] for plate, column in PLATES.items()}
    before = release[0] - BEFORE_RELEASE
    return (capacitor_change(time, nets, before, run[0]), capacitor_change(time, nets, before, ends[0] - TRACK_END))


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    results = {moment: one_release(folder / f"wake_{moment}", vdd) for moment in RELEASES}
    for moment, (ready, error, tracking, excursion, gate, late) in results.items():
        print(f"release at {moment}: ready after {ready * 1e9:.4g} ns, error {error:.4g} %, "
              f"|V(S) - V(n1)| after S is up at most {tracking * 1e3:.4g} mV and {late * 1e3:.4g} mV from 20 ns later, "
              f"outputs within {excursion * 1e3:.4g} mV of vcm, V(G) at least {gate:.4g} V")
    print(f"ready_ns = {max(result[0] for result in results.values()) * 1e9:.5g}")
    print(f"ready_error_pct = {max(result[1] for result in results.values()):.5g}")
    print(f"ramp_tracking_mv = {max(result[2] for result in results.values()) * 1e3:.5g}")
    print(f"ramp_tracking_late_mv = {max(result[5] for result in results.values()) * 1e3:.5g}")
    stress = max(largest_device_voltage(folder / f"stress_{moment}") for moment in RELEASES)
    print(f"largest device voltage {stress[0]:.4g} V on {stress[1]} {stress[2]}")
    print(f"device_max_v = {stress[0]:.5g}")
    print(f"ramp_excursion_mv = {max(result[3] for result in results.values()) * 1e3:.5g}")
    changes = {moment: cmfb_change(folder / f"cmfb_{moment}", vdd) for moment in RELEASES}
    for moment, (reset, track) in changes.items():
        print(f"release at {moment}: CMFB capacitors move by at most {reset.volts * 1e3:.4g} mV ({reset.capacitor}) "
              f"to the end of the reset configuration and {track.volts * 1e3:.4g} mV ({track.capacitor}) "
              f"to the end of the first track phase")
    print(f"cmfb_wake_change_mv = {max(abs(track.volts) for _, track in changes.values()) * 1e3:.5g}")


if __name__ == "__main__":
    main()
