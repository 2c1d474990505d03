import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import model
from measure.waveform import MeasureError

BENCH = ROOT / "benches" / "seq_tb.sv"
COUNTS = ["releases", "ready_rises", "flagged_samples", "rate_changes", "failures", "reset_unknowns"]
FAILURE = re.compile(r"^failure: (\w+) at (\d+(?:\.\d+)?) ns$")
COUNT = re.compile(r"^(\w+) = (\d+)$")


class SeqError(Exception):
    pass


def read_parameters(path):
    """NAME = VALUE lines of a parameter file, every measured model parameter present, as the model bench reads it."""
    try:
        return model.read_parameters(path)
    except MeasureError as error:
        raise SeqError(str(error)) from None


def plusargs(values):
    """The model's plusargs, with its noise off: the bench judges logic, not noise."""
    return [f"+{name}={value:.12g}" for name, value in {"seed": 1.0, **values, "noise_on": 0.0}.items()]


def parse_log(text):
    """Counts and failure lines of the bench's output. A missing, repeated or garbled line raises SeqError."""
    counts, failures = {}, []
    for line in text.split("\n"):
        line = line.strip()
        if line.startswith("failure:"):
            match = FAILURE.match(line)
            if not match:
                raise SeqError(f"garbled failure line: {line!r}")
            failures.append((match.group(1), float(match.group(2))))
            continue
        if "FATAL" in line.upper() or line.upper().startswith("ERROR"):
            raise SeqError(f"simulation stopped: {line}")
        name = line.split("=", 1)[0].strip()
        if name in COUNTS:
            match = COUNT.match(line)
            if not match:
                raise SeqError(f"garbled count line: {line!r}")
            if name in counts:
                raise SeqError(f"{name} printed twice")
            counts[name] = int(match.group(2))
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise SeqError(f"no {', '.join(missing)} in the bench's output")
    if counts["failures"] != len(failures):
        raise SeqError(f"failures = {counts['failures']} but {len(failures)} failure lines")
    if counts["releases"] == 0:
        raise SeqError("no release of pd was checked, so the bench checked nothing")
    if counts["rate_changes"] == 0:
        raise SeqError("no change of rate was checked")
    return counts, failures


def tool(name):
    path = shutil.which(name)
    if not path:
        raise SeqError(f"{name} is not on PATH")
    return path


def simulate(folder, rtl, model, parameters):
    """Compiles the bench around the model and the sequencer in Icarus, runs it and returns its output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(model), Path(rtl), BENCH]
    for source in sources:
        if not source.is_file():
            raise SeqError(f"{source}: no such file")
    arguments = plusargs(read_parameters(parameters))
    simulation = folder / "seq.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", "seq_tb", "-o", str(simulation),
                               *map(str, sources)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SeqError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run([tool("vvp"), "-n", str(simulation), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "seq.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SeqError(f"vvp exited with {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout + ran.stderr


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Sequencer bench around the real-number model, with its reset test")
    parser.add_argument("--rtl", default=ROOT / "rtl" / "wake_sequencer.sv")
    parser.add_argument("--model", default=ROOT / "model" / "gensa.sv")
    parser.add_argument("--parameters", default=ROOT / "model" / "typical_parameters.txt")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq"))
    options = parser.parse_args(arguments)
    try:
        counts, failures = parse_log(simulate(options.folder, options.rtl, options.model, options.parameters))
    except SeqError as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1
    for rule, time in failures:
        print(f"failure: {rule} at {time:.3f} ns")
    for name in COUNTS:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
