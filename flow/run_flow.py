import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "wake_sequencer"
PLATFORM = "ihp-sg13g2"
CORNERS = ["slow", "fast"]
CORES = 2
VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\d+)")
WORST = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def route_violations(text):
    """DRC violations after the last iteration of detailed routing, from its log."""
    counts = VIOLATIONS.findall(text)
    if not counts or "Complete detail routing" not in text:
        raise FlowError("no finished detailed routing with a violation count in the route log")
    return int(counts[-1])


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack, after a clean check_setup."""
    if "Warning" in text or "Error" in text:
        lines = [line for line in text.split("\n") if "Warning" in line or "Error" in line]
        raise FlowError("timing run warned: " + "; ".join(lines[:5]))
    found = {}
    for side, value in WORST.findall(text):
        if side in found:
            raise FlowError(f"worst {side} slack printed twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowError(f"worst {side} slack is not a number: {value!r}") from None
        if not math.isfinite(found[side]) or abs(found[side]) > 1e6:
            raise FlowError(f"worst {side} slack {value}: no constrained path")
    if set(found) != {"max", "min"}:
        raise FlowError("no worst setup and hold slack in the timing report")
    return found["max"], found["min"]


def worst(slacks):
    """Worst setup and worst hold slack over the corners, from {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def run(command, log, **options):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        tail = Path(log).read_text().split("\n")[-30:]
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}:\n" + "\n".join(tail))


def flow(work):
    """The stock ORFS flow from RTL to the final, extracted layout, in work."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = {**os.environ, "TMPDIR": "/tmp", "TERM": os.environ.get("TERM", "dumb"), "FLOW_HOME": home}
    make = [tool("make"), "-f", str(Path(home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}"]
    run([*make, "finish"], work / "flow.log", cwd=work, env=environment)
    # the flow's own print-NAME target writes "NAME: value"
    printed = subprocess.run([*make, *[f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]], cwd=work,
                             env=environment, capture_output=True, text=True)
    libraries = dict(line.split(": ", 1) for line in printed.stdout.split("\n") if "_LIB_FILES: " in line)
    return {corner: libraries.get(f"{corner.upper()}_LIB_FILES", "").split() for corner in CORNERS}


def timing(work, libraries):
    """Worst setup and hold slack at each corner, from OpenSTA on the final netlist and its extraction."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    slacks = {}
    for corner, files in libraries.items():
        if not files or not all(Path(file).is_file() for file in files):
            raise FlowError(f"no Liberty for the {corner} corner: {files}")
        environment = {**os.environ, "STA_LIBERTY": " ".join(files), "STA_NETLIST": str(results / "6_final.v"),
                       "STA_SPEF": str(results / "6_final.spef"), "STA_SDC": str(FLOW / "constraint.sdc"),
                       "STA_DESIGN": DESIGN}
        log = work / f"timing_{corner}.log"
        run([tool("sta"), "-no_splash", "-exit", str(FLOW / "timing.tcl")], log, env=environment)
        slacks[corner] = worst_slacks(log.read_text())
    return slacks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = folder / "orfs"
    try:
        libraries = flow(work)
        log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
        if not log.is_file():
            raise FlowError(f"no route log {log}")
        violations = route_violations(log.read_text())
        slacks = timing(work, libraries)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    setup, hold = worst(slacks)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
