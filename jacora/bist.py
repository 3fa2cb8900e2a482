import json
import os
import shutil
import sys
from pathlib import Path

from jacora import march

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "jacora_bist.sv"
BENCH = ROOT / "benches" / "bist"
SECTIONS = ("reset", "fault_free", "faults", "test_low")
TESTS = len(SECTIONS)
SHOWN_FAILURES = 20


class ResultsError(RuntimeError):
    pass


# RESULTS
def load(folder):
    sections = {}
    for name in SECTIONS:
        path = Path(folder) / f"{name}.json"
        if not path.is_file():
            raise ResultsError(f"no results from the {name} test ({path})")
        try:
            section = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ResultsError(f"{path} is not readable: {error}") from None
        if not isinstance(section, dict) or not isinstance(section.get("failed"), list):
            raise ResultsError(f"{path} has no list of failed checks")
        if not isinstance(section.get("checks"), int) or section["checks"] < len(section["failed"]):
            raise ResultsError(f"{path} has no count of checks, or fewer checks than failures")
        sections[name] = section

    if not isinstance(sections["reset"].get("unknown_outputs"), list):
        raise ResultsError("the reset results have no list of unknown outputs")
    if not isinstance(sections["fault_free"].get("operations"), int):
        raise ResultsError("the fault-free results have no operation count")
    runs = sections["faults"].get("runs")
    if not isinstance(runs, list):
        raise ResultsError("the fault results have no runs")
    faults = [(fault.kind, fault.word, fault.bit) for fault in march.every_fault()]
    injected = []
    for run in runs:
        try:
            injected.append((run["kind"], run["word"], run["bit"]))
            if run["test_pass"] not in (0, 1, None) or (run["cycles"] is not None and not isinstance(run["cycles"], int)):
                raise ResultsError(f"garbled fault run {run}")
        except (KeyError, TypeError):
            raise ResultsError(f"garbled fault run {run}") from None
    if sorted(injected) != sorted(faults):
        raise ResultsError(f"{len(injected)} fault runs, not one for each of the {len(faults)} faults")
    return sections


def detected(run):
    return run["cycles"] is not None and run["test_pass"] == 0


def misses(runs):
    return [march.Fault(run["kind"], run["word"], run["bit"]) for run in runs if not detected(run)]


def report(sections):
    runs = sections["faults"]["runs"]
    failed = [failure for name in SECTIONS for failure in sections[name]["failed"]]
    missed = misses(runs)
    lines = [
        f"failures = {len(failed)}",
        f"faults_detected_pct = {100.0 * (len(runs) - len(missed)) / len(runs):.2f}",
        f"reset_unknown_outputs = {len(sections['reset']['unknown_outputs'])}",
        f"faults = {len(runs)}",
        f"operations = {sections['fault_free']['operations']}",
        f"checks = {sum(sections[name]['checks'] for name in SECTIONS)}",
    ]
    lines += [f"failed check: {failure}" for failure in failed[:SHOWN_FAILURES]]
    if len(failed) > SHOWN_FAILURES:
        lines.append(f"failed check: {len(failed) - SHOWN_FAILURES} more in the results")
    lines += [f"unknown after reset: {bit}" for bit in sections["reset"]["unknown_outputs"]]
    lines += [f"miss: {fault}" for fault in missed] or ["misses: none"]
    return lines


# ICARUS AND COCOTB
def simulate(work):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ResultsError("Icarus Verilog (iverilog, vvp) is not on the path")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise ResultsError(f"cocotb is not installed: {error}") from None

    # the runner passes its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT), str(BENCH)]
    results = work / "results"
    shutil.rmtree(results, ignore_errors=True)
    (work / "results.xml").unlink(missing_ok=True)
    build = work / "sim_build"
    runner = get_runner("icarus")
    try:
        runner.build(sources=[SOURCE], hdl_toplevel="jacora_bist", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=work / "build.log")
        xml = runner.test(test_module="test_jacora_bist", hdl_toplevel="jacora_bist", build_dir=build,
                          test_dir=work, seed=march.SEED, log_file=work / "sim.log",
                          results_xml=str(work / "results.xml"),
                          extra_env={"BIST_RESULTS": str(results)})
    except (Exception, SystemExit) as error:
        raise ResultsError(f"Icarus or cocotb failed: {error} (logs in {work})") from None
    check_run(Path(xml))
    return results


def check_run(xml):
    from cocotb_tools.check_results import get_results

    tests, failures = get_results(xml)
    if tests != TESTS or failures:
        raise ResultsError(f"cocotb ran {tests} tests of {TESTS} and {failures} failed (see {xml.parent / 'sim.log'})")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        sections = load(simulate(work))
    except (ResultsError, RuntimeError) as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(sections)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
