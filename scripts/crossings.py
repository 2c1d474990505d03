import argparse
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["loop", "pd", "step", "sample", "wake"]
PASSIVES = ("res", "cap", "hbt")


class CrossingError(RuntimeError):
    pass


# CONFIGURATION

def crossings(config):
    corners = tomllib.loads(config.read_text()).get("corner", [])
    if not corners:
        raise CrossingError(f"{config}: no [[corner]] of its own")
    return corners


def limits(config):
    rows, path = {}, config
    while path:
        data = tomllib.loads(path.read_text())
        own = not path.name.endswith(".limits.toml")
        for row in data.get("spec", []):
            if "min" in row or "max" in row:
                rows.setdefault(row["figure"], []).append(dict(row, own=own))
        include = data.get("include")
        if isinstance(include, list):
            raise CrossingError(f"{path}: more than one include")
        path = ROOT / include if include else None
    return rows


# RUNS

def command(config, bench, corner, out):
    return ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]


def run(config, bench, corner, build):
    out = build / corner / bench
    argv = command(config, bench, corner, out)
    try:
        result = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
        text, code = result.stdout + result.stderr, result.returncode
    except OSError as error:
        text, code = f"{argv[0]}: {error}", -1
    (build / corner).mkdir(parents=True, exist_ok=True)
    (build / corner / f"{bench}.log").write_text(text)
    found, unparsed = figures(text, bench, corner)
    return {"corner": corner, "bench": bench, "code": code, "text": text, "figures": found, "unparsed": unparsed}


def figures(text, bench, corner):
    found, unparsed = {}, []
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$")
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        for item in match.group(1).split(", "):
            figure = re.fullmatch(r"(\w+)=(\S+)", item.strip())
            if figure:
                found[figure.group(1)] = figure.group(2)
            else:
                unparsed.append(item)
    return found, unparsed


def verdicts(text):
    return dict(re.findall(r"^row (\w+), ([^:]+?)(?: on the \w+)?:", text, re.MULTILINE))


def remarks(text):
    said = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("row ") and ", met on" not in line:
            said.append(line)
        elif re.search(r"\berror\b|time-out|crash|failed", line, re.IGNORECASE) and not re.match(r"\w+ \S+: \w+=", line):
            said.append(line)
    return said


def netlists(text):
    return {line.split("; runs in")[0].removeprefix("Not a sign-off. ") for line in text.splitlines()
            if line.startswith("Not a sign-off.")}


# JUDGEMENT

def bound(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


def judge(value, row):
    try:
        numbers = [float(part) for part in value.split("..")]
    except ValueError:
        return "missed (unparsed)"
    if any(number != number for number in numbers):
        return "missed (nan)"
    if "min" in row and min(numbers) < row["min"]:
        return "missed"
    if "max" in row and max(numbers) > row["max"]:
        return "missed"
    return "met"


def grouped(rows):
    groups = {}
    for row in rows:
        key = (row.get("min"), row.get("max"), bool(row.get("stretch")), row["own"])
        groups.setdefault(key, []).append(row)
    return list(groups.values())


def lines(result, rows):
    bench, found = result["bench"], result["figures"]
    if not found:
        return [(bench, "(none)", "", "every row of the bench", "failed, no figure printed")], 1
    table, failures = [], 0
    if result["code"] != 0 and not remarks(result["text"]):
        table.append((bench, "(run)", "", "", f"failed, signoff exited {result['code']}"))
        failures += 1
    for item in result["unparsed"]:
        table.append((bench, "(unparsed)", item, "", "failed, unparsed figure"))
        failures += 1
    said = verdicts(result["text"])
    expected = {figure.split(".", 1)[1] for figure in rows if figure.split(".", 1)[0] == bench}
    for name in list(found) + sorted(expected - set(found)):
        judged = grouped(rows.get(f"{bench}.{name}", []))
        if not judged:
            table.append((bench, name, found[name], "none", "no row"))
        for group in judged:
            value = found.get(name, "")
            outcome = judge(value, group[0]) if name in found else "failed, not printed"
            others = sorted({said[row["name"]] for row in group if said.get(row["name"], outcome) != outcome})
            if outcome == "met" and any(other.startswith("missed") for other in others):
                outcome = "missed, by signoff"
            elif others:
                outcome += f" (signoff: {', '.join(others)})"
            if group[0].get("stretch"):
                outcome += " (stretch)"
            elif not outcome.startswith("met"):
                failures += 1
            names = ("own: " if group[0]["own"] else "") + ", ".join(row["name"] for row in group)
            table.append((bench, name, value, f"{bound(group[0])} ({names})", outcome))
    return table, failures


# DOCUMENT

def grid(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for cells in body:
        text.append("  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown revision"
    files = sorted({line[3:] for line in changed.stdout.splitlines()})
    if files:
        return f"commit {head.stdout.strip()} with uncommitted changes to {', '.join(files)}"
    return f"commit {head.stdout.strip()}"


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False, break_long_words=False)


def document(corners, results, rows, invocation, config, made_on, build):
    body, failures, notes, misses, used = [], 0, [], [], set()
    for result in results:
        table, missed = lines(result, rows)
        failures += missed
        body += [(result["corner"],) + line for line in table]
        misses += [f"- {result['corner']}, {line[0]}, {line[1]}: {line[2] or 'no value'} against {line[3]}, {line[4]}"
                   for line in table if not line[4].startswith(("met", "no row")) and "stretch" not in line[4]]
        notes += [f"- {result['corner']}, {result['bench']}: ``{remark}``" for remark in remarks(result["text"])]
        if not result["figures"]:
            last = [line.strip() for line in result["text"].splitlines() if line.strip()][-1:] or ["no output"]
            notes.append(f"- {result['corner']}, {result['bench']}: exit {result['code']}, last line ``{last[0]}``")
        used |= netlists(result["text"])

    settings = [(corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                 "/".join(corner.get(key, "typical") for key in PASSIVES)) for corner in corners]
    example = shlex.join(command(config, "BENCH", "CROSSING", build / "CROSSING" / "BENCH"))
    netlist = [f"- {line}" for line in sorted(used)] or ["- none named"]

    title = "Crossings of the corners"
    text = [title, "=" * len(title), "",
            paragraph("The sign-off corners pair slow transistors with low supply and slow passives, and fast "
                      "ones with high supply and fast passives. The ranges of the specification also allow the "
                      "crossings below, so we run the shortest bench of each block once at each of them, "
                      "outside CI (``make crossings``)."), "",
            grid(("Crossing", "Process", "vdd (V)", "temp (C)", "res/cap/hbt"), settings), "",
            "The benches and the blocks they exercise:", "",
            "- loop: ota_core, cmfb and bias in the hold-mode loop",
            "- pd: the whole circuit in power-down",
            "- step: bootswitch, sampler, clkgen and the OTA settling a 1 V step",
            "- sample: the whole sample-and-hold on a staircase",
            "- wake: the sequencer and the wake-up", "",
            "Results", "-------", "",
            paragraph(f"Made by ``{invocation}`` on {made_on}. Each run is ``{example}``. "
                      "The netlists, as signoff reported them:"), ""] + netlist + ["",
            paragraph("Every figure that a bench prints is listed. A limit is that of the specification, and "
                      "its rows are named in parentheses. Rows marked own are the project's own, set in the "
                      "sign-off configuration beside those of the specification. Mismatch samples are left out. "
                      "A run that printed no figure is a failure."), "",
            grid(("Crossing", "Bench", "Figure", "Value", "Limit", "Outcome"), body), ""]
    text += ["Missed or failed", "----------------", ""]
    text += misses + [""] if misses else ["Every row was met at every crossing.", ""]
    if notes:
        text += ["Remarks of signoff", "------------------", "",
                 "Lines of the signoff output that report a row not met or an error, as printed:", ""]
        text += notes + [""]
    return "\n".join(text), failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=2, help="concurrent runs")
    parser.add_argument("--config", type=Path, default=Path("scripts/crossings.toml"))
    parser.add_argument("--output", type=Path, default=Path("doc/crossings.rst"))
    parser.add_argument("--build", type=Path, default=Path("build/crossings"))
    parser.add_argument("--bench", action="append", choices=BENCHES, help="only these benches")
    args = parser.parse_args()
    if args.j < 1:
        parser.error("-j must be at least 1")

    corners = crossings(ROOT / args.config)
    rows = limits(ROOT / args.config)
    benches = args.bench or BENCHES
    build = ROOT / args.build
    jobs = [(bench, corner["name"]) for corner in corners for bench in benches]
    made_on = revision()
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = [pool.submit(run, args.config, bench, corner, build) for bench, corner in jobs]
        results = []
        for future in futures:
            result = future.result()
            print(f"{result['corner']} {result['bench']}: exit {result['code']}, "
                  f"{len(result['figures'])} figures", flush=True)
            results.append(result)

    invocation = shlex.join(["python3", "scripts/crossings.py"] + sys.argv[1:])
    text, failures = document(corners, results, rows, invocation, args.config, made_on, args.build)
    (ROOT / args.output).write_text(text)
    print(f"{args.output}: {failures} rows missed or failed")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings: {error}")
