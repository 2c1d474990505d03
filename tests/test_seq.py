import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARAMETERS = CASES / "seq_parameters.txt"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seq = load(ROOT / "benches" / "seq.py", "seq_bench")
flow = load(ROOT / "flow" / "run_flow.py", "seq_flow")


def rules(rtl, folder):
    counts, failures = seq.parse_log(seq.simulate(folder, rtl, ROOT / "model" / "gensa.sv", PARAMETERS))
    found = {}
    for rule, _ in failures:
        found[rule] = found.get(rule, 0) + 1
    return counts, found


# LOG PARSER

def test_log_counts():
    counts, failures = seq.parse_log((CASES / "seq_log.txt").read_text())
    assert counts == {"releases": 121, "ready_rises": 109, "flagged_samples": 488, "rate_changes": 144, "failures": 3,
                      "reset_unknowns": 1}
    assert failures == [("full_ph1_before_ready", 1550.001), ("settled_when_ready", 1590.0),
                        ("ready_low_after_pd", 2130.0)]


def test_log_garbled_count():
    with pytest.raises(seq.SeqError, match="garbled"):
        seq.parse_log((CASES / "seq_log_garbled.txt").read_text())


def test_log_missing_count():
    text = (CASES / "seq_log.txt").read_text().replace("reset_unknowns = 1\n", "")
    with pytest.raises(seq.SeqError, match="reset_unknowns"):
        seq.parse_log(text)


def test_log_missing_or_garbled_rate_changes():
    text = (CASES / "seq_log.txt").read_text()
    with pytest.raises(seq.SeqError, match="rate_changes"):
        seq.parse_log(text.replace("rate_changes = 144\n", ""))
    with pytest.raises(seq.SeqError, match="garbled count"):
        seq.parse_log(text.replace("rate_changes = 144", "rate_changes = many"))
    with pytest.raises(seq.SeqError, match="twice"):
        seq.parse_log(text.replace("rate_changes = 144\n", "rate_changes = 144\nrate_changes = 144\n"))


def test_log_no_rate_change_checked():
    text = (CASES / "seq_log.txt").read_text().replace("rate_changes = 144", "rate_changes = 0")
    with pytest.raises(seq.SeqError, match="no change of rate"):
        seq.parse_log(text)


def test_log_failure_lines_must_match_count():
    text = (CASES / "seq_log.txt").read_text().replace("failure: settled_when_ready at 1590.000 ns\n", "")
    with pytest.raises(seq.SeqError, match="failure lines"):
        seq.parse_log(text)


def test_log_garbled_failure_line():
    text = (CASES / "seq_log.txt").read_text().replace("at 1590.000 ns", "at soon")
    with pytest.raises(seq.SeqError, match="garbled failure"):
        seq.parse_log(text)


def test_log_fatal_stops():
    text = (CASES / "seq_log.txt").read_text() + "FATAL: model/gensa.sv:30: gensa model: no +wake_ns=VALUE\n"
    with pytest.raises(seq.SeqError, match="stopped"):
        seq.parse_log(text)


def test_log_empty():
    with pytest.raises(seq.SeqError):
        seq.parse_log((CASES / "empty.txt").read_text())


# PARAMETERS

def test_parameters_to_plusargs_with_noise_off():
    values = seq.read_parameters(PARAMETERS)
    assert values["wake_ns"] == 120 and values["delay_ns"] == 1.5
    arguments = seq.plusargs({**values, "noise_on": 1.0, "seed": 7.0})
    assert "+wake_ns=120" in arguments and "+delay_ns=1.5" in arguments and "+cubic=-0.002" in arguments
    assert "+noise_on=0" in arguments and "+noise_on=1" not in arguments and "+seed=7" in arguments


def test_parameters_without_noise_switch_and_seed():
    values = {name: 1.0 for name in seq.model.PARAMETERS}
    arguments = seq.plusargs(values)
    assert "+noise_on=0" in arguments and "+seed=1" in arguments and len(arguments) == len(seq.model.PARAMETERS) + 2


def test_parameters_missing_and_garbled(tmp_path):
    text = PARAMETERS.read_text()
    missing = tmp_path / "missing.txt"
    missing.write_text(text.replace("wake_ns = 120\n", ""))
    with pytest.raises(seq.SeqError, match="wake_ns"):
        seq.read_parameters(missing)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("wake_ns = 120", "wake_ns = soon"))
    with pytest.raises(seq.SeqError, match="is not a number"):
        seq.read_parameters(garbled)
    with pytest.raises(seq.SeqError, match="no such file"):
        seq.read_parameters(tmp_path / "absent.txt")


# CHECKER ON FAULTY SEQUENCERS

def test_product_passes(tmp_path):
    counts, found = rules(ROOT / "rtl" / "wake_sequencer.sv", tmp_path)
    assert found == {} and counts["failures"] == 0 and counts["reset_unknowns"] == 0
    # At 10 MS/s: 14 releases, the first run, 80 pulses, and 10 wake-ups after a pulse in wake-up with 4 before
    # one, 109 in all. Then 6 releases in each of the 4 modes, the release before the changes, and 144 changes.
    assert counts["ready_rises"] == 109 + 24 + 1 + 144 and counts["releases"] == 121 + 24 + 1
    assert counts["rate_changes"] == 144 and counts["flagged_samples"] > 300


def patched(patch, folder):
    """A copy of the product RTL with one deliberate test bug applied."""
    (folder / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "wake_sequencer.sv", folder / "rtl")
    applied = subprocess.run(["git", "apply", str(patch)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    return folder / "rtl" / "wake_sequencer.sv"


def test_planted_fault_ready_one_clock_early(tmp_path):
    rtl = patched(ROOT / "tests" / "faults" / "ready_one_clock_early.patch", tmp_path)
    counts, found = rules(rtl, tmp_path / "run")
    assert found.get("full_ph1_before_ready", 0) > 50 and found.get("settled_when_ready", 0) > 50
    assert "precharge_low_in_run" not in found and counts["reset_unknowns"] == 0


# Rules of the rate modes, which a sequencer without them breaks
RATE_RULES = {"run_falls_on_rate_change", "ready_with_stale_mode", "mode_changed_in_run", "ready_within_rate_budget",
              "mode_matches_rate", "settled_when_ready"}


def test_planted_fault_ready_held_through_rate_change(tmp_path):
    rtl = patched(ROOT / "tests" / "faults" / "ready_held_through_rate_change.patch", tmp_path)
    counts, found = rules(rtl, tmp_path / "run")
    # ready never rises again after a change, and its stale mode is flagged at each hold edge
    assert found.get("ready_within_rate_budget", 0) == counts["rate_changes"] == 144
    assert found.get("ready_with_stale_mode", 0) >= 144 and set(found) <= RATE_RULES
    assert counts["reset_unknowns"] == 0


def test_run_held_through_rate_change(tmp_path):
    counts, found = rules(patched(CASES / "seq_run_held_through_rate_change.patch", tmp_path), tmp_path / "run")
    assert found.get("run_falls_on_rate_change", 0) == counts["rate_changes"] == 144
    assert found.get("mode_matches_rate", 0) >= 144 and "mode_changed_in_run" not in found
    assert set(found) <= RATE_RULES


def test_precharge_through_run(tmp_path):
    _, found = rules(patched(CASES / "seq_precharge_overlap.patch", tmp_path), tmp_path / "run")
    assert set(found) == {"precharge_low_in_run"}


def test_precharge_with_bias(tmp_path):
    _, found = rules(patched(CASES / "seq_precharge_at_release.patch", tmp_path), tmp_path / "run")
    assert set(found) == {"bias_en_rose_first", "bias_settles_before_precharge"}


def test_bias_off_during_precharge(tmp_path):
    _, found = rules(patched(CASES / "seq_bias_off_in_precharge.patch", tmp_path), tmp_path / "run")
    assert found.get("bias_en_before_precharge", 0) > 50 and "precharge_low_in_run" not in found


def test_ready_held_after_pd_without_reset(tmp_path):
    counts, found = rules(patched(CASES / "seq_ready_held.patch", tmp_path), tmp_path / "run")
    assert found.get("ready_low_after_pd", 0) > 50 and counts["reset_unknowns"] == 1


def test_slow_synchroniser_misses_wake_budget(tmp_path):
    _, found = rules(patched(CASES / "seq_four_stage_synchroniser.patch", tmp_path), tmp_path / "run")
    assert set(found) == {"ready_within_wake_budget"}


# FLOW REPORTS

def test_route_violations_last_iteration():
    assert flow.route_violations((CASES / "seq_flow_route.log").read_text()) == 3


def test_route_violations_unfinished_or_missing():
    with pytest.raises(flow.FlowError):
        flow.route_violations((CASES / "seq_flow_route_unfinished.log").read_text())
    with pytest.raises(flow.FlowError):
        flow.route_violations((CASES / "empty.txt").read_text())


def test_worst_slacks():
    assert flow.worst_slacks((CASES / "seq_flow_timing.txt").read_text()) == (9.6621, -0.0389)


def test_worst_slacks_missing_infinite_or_warned():
    text = (CASES / "seq_flow_timing.txt").read_text()
    with pytest.raises(flow.FlowError, match="setup and hold"):
        flow.worst_slacks(text.replace("worst slack min -0.0389\n", ""))
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.worst_slacks(text.replace("max 9.6621", "max 1e+30"))
    with pytest.raises(flow.FlowError, match="warned"):
        flow.worst_slacks("Warning: There is 1 unconstrained endpoint.\n" + text)


def test_worst_over_corners_both_orders():
    assert flow.worst({"slow": (9.19, 0.84), "fast": (9.66, 0.24)}) == (9.19, 0.24)
    assert flow.worst({"slow": (9.66, 0.24), "fast": (9.19, 0.84)}) == (9.19, 0.24)
    with pytest.raises(flow.FlowError):
        flow.worst({})
