import json
import shutil
from pathlib import Path

import pytest

from jacora import bist, march

CASES = Path(__file__).parent / "cases" / "bist_garbled"
MISSED = {("stuck-at-1", 15, 0): {"cycles": None, "test_pass": 0},
          ("falling transition", 3, 5): {"cycles": 161, "test_pass": 1}}


def write_results(folder, missed=MISSED, failed=()):
    folder.mkdir(parents=True, exist_ok=True)
    runs = []
    for fault in march.every_fault():
        run = {"kind": fault.kind, "word": fault.word, "bit": fault.bit, "cycles": 161, "test_pass": 0,
               "fail_addr": fault.word}
        run.update(missed.get(tuple(fault), {}))
        runs.append(run)
    sections = {
        "reset": {"checks": 427, "failed": [], "unknown_outputs": []},
        "fault_free": {"checks": 4, "failed": list(failed), "operations": 160},
        "faults": {"checks": 4096, "failed": [], "runs": runs},
        "test_low": {"checks": 96, "failed": []},
    }
    for name, section in sections.items():
        (folder / f"{name}.json").write_text(json.dumps(section))
    return folder


def figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


# MISS LISTING
def test_known_misses_listed_in_order(tmp_path):
    lines = bist.report(bist.load(write_results(tmp_path)))
    assert [line for line in lines if line.startswith("miss")] == [
        "miss: stuck-at-1 word 15 bit 0",
        "miss: falling transition word 3 bit 5",
    ]
    assert figures(lines)["faults_detected_pct"] == "99.80"
    assert figures(lines)["faults"] == "1024"


def test_no_miss_says_none(tmp_path):
    lines = bist.report(bist.load(write_results(tmp_path, missed={})))
    assert [line for line in lines if line.startswith("miss")] == ["misses: none"]
    assert figures(lines)["faults_detected_pct"] == "100.00"


def test_failed_checks_are_counted_and_shown(tmp_path):
    failed = ["fault-free run: test_pass 0, expected 1", "fault-free run: fail_addr 2, expected 0"]
    lines = bist.report(bist.load(write_results(tmp_path, failed=failed)))
    assert figures(lines)["failures"] == "2"
    assert [line for line in lines if line.startswith("failed check")] == [f"failed check: {f}" for f in failed]


def test_figures_of_a_clean_run(tmp_path):
    assert figures(bist.report(bist.load(write_results(tmp_path, missed={})))) == {
        "failures": "0", "faults_detected_pct": "100.00", "reset_unknown_outputs": "0", "faults": "1024",
        "operations": "160", "checks": str(427 + 4 + 4096 + 96)}


def test_unknown_reset_outputs_are_counted(tmp_path):
    folder = write_results(tmp_path)
    (folder / "reset.json").write_text(json.dumps(
        {"checks": 427, "failed": [], "unknown_outputs": ["fail_addr[0]", "fail_addr[1]"]}))
    lines = bist.report(bist.load(folder))
    assert figures(lines)["reset_unknown_outputs"] == "2"
    assert "unknown after reset: fail_addr[1]" in lines


# BAD RESULTS
@pytest.mark.parametrize("case, section", [
    ("faults_truncated.json", "faults"),
    ("faults_short.json", "faults"),
    ("reset_no_unknowns.json", "reset"),
    ("fault_free_more_failures.json", "fault_free"),
])
def test_garbled_results_fail(tmp_path, case, section):
    folder = write_results(tmp_path)
    shutil.copy(CASES / case, folder / f"{section}.json")
    with pytest.raises(bist.ResultsError):
        bist.load(folder)


def test_fault_run_without_its_outcome_fails(tmp_path):
    folder = write_results(tmp_path)
    results = json.loads((folder / "faults.json").read_text())
    del results["runs"][100]["test_pass"]
    (folder / "faults.json").write_text(json.dumps(results))
    with pytest.raises(bist.ResultsError, match="garbled"):
        bist.load(folder)


@pytest.mark.parametrize("section", bist.SECTIONS)
def test_missing_results_file_fails(tmp_path, section):
    folder = write_results(tmp_path)
    (folder / f"{section}.json").unlink()
    with pytest.raises(bist.ResultsError, match=section):
        bist.load(folder)


# COMMAND
def test_missing_results_print_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bist, "simulate", lambda work: work / "nothing")
    assert bist.main() != 0
    assert "=" not in capsys.readouterr().out


def test_missing_icarus_fails_with_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(shutil, "which", lambda name: None)
    assert bist.main() != 0
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "Icarus" in captured.err


def test_complete_results_print_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bist, "simulate", lambda work: write_results(work / "results", missed={}))
    assert bist.main() == 0
    assert "failures = 0" in capsys.readouterr().out


# COCOTB'S OWN RESULTS
def test_four_passed_tests_are_accepted():
    bist.check_run(CASES.parent / "bist_results_passed.xml")


@pytest.mark.parametrize("case", ["results_failed.xml", "results_three.xml"])
def test_failed_or_missing_cocotb_test_fails(case):
    with pytest.raises(bist.ResultsError, match="cocotb ran"):
        bist.check_run(CASES / case)


def test_missing_cocotb_results_fail(tmp_path):
    with pytest.raises(RuntimeError):
        bist.check_run(tmp_path / "results.xml")
