# ------------------------------------------------------------------------------
# logic.py  Logic bench: cocotb cases and the Icarus reset test
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
TOP = "rx_logic"
TEST_MODULE = "rx_logic_cases"
RESET_TOP = "reset_tb"

# Figures of the cases that the log prints, under their printed names
CASE_FIGURES = {
    ("bring_up", "locked_code"):             "locked_code",
    ("bring_up", "words_to_lock"):           "words_to_lock",
    ("bring_up", "trim"):                    "trim_code",
    ("track_plus_300ppm", "ppm_tracked"):    "ppm_tracked_plus",
    ("track_minus_300ppm", "ppm_tracked"):   "ppm_tracked_minus",
    ("idle_wake", "relock_word_clocks"):     "relock_word_clocks",
    ("one_line", "updates"):                 "line_updates_checked",
}


class BenchError(RuntimeError):
    """A simulation that could not run: a missing tool, a compile error or a crash."""


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def sources(rtl=RTL):
    files = sorted(Path(rtl).glob("*.sv"))
    names = {path.stem for path in files}
    missing = {TOP, "term_cal"} - names
    if missing:
        raise BenchError(f"{rtl} has no {', '.join(sorted(missing))}")
    return files


def require(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"missing tool: {tool}")


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_cases(results_xml, results_folder):
    """Case records in the order the simulator ran them; a case with no record failed."""
    if not results_xml.is_file():
        raise BenchError(f"the simulation left no {results_xml.name}")
    try:
        tree = ElementTree.parse(results_xml)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable {results_xml.name}: {error}") from error
    names = [case.get("name") for case in tree.iter("testcase")]
    if not names:
        raise BenchError(f"{results_xml.name} lists no case")

    written = {}
    # Word-clock dumps of --dump share the folder
    for path in sorted(results_folder.glob("*.json")):
        if path.name.endswith(".edges.json"):
            continue
        try:
            data = json.loads(path.read_text())
            written[data["test"]] = data
            int(data["failed"]), int(data["passed"]), bool(data["finished"])
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"unreadable case result {path.name}: {error}") from error

    records = []
    for name in names:
        record = written.get(name)
        if record is None:
            record = {"case": name, "test": name, "finished": False, "passed": 0, "failed": 1,
                      "messages": ["the case wrote no result"], "figures": {}}
        records.append(record)
    return records


def summarise(records):
    failures = sum(int(record["failed"]) for record in records)
    cases_run = sum(1 for record in records if record["finished"])
    figures = {}
    for record in records:
        for (case, name), printed in CASE_FIGURES.items():
            if record["case"] == case and name in record["figures"]:
                figures[printed] = record["figures"][name]
    return failures, cases_run, figures


def reset_unknowns(log_text):
    found = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", log_text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the reset test printed no reset_unknown_outputs line")
    return int(found[0])


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

def run_cases(folder, testcase=None, test_module=TEST_MODULE, extra_env=None, rtl=RTL):
    from cocotb_tools.runner import get_runner

    require("iverilog")
    require("vvp")
    results = folder / "cases"
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(rtl), hdl_toplevel=TOP, build_dir=folder / "build",
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (RuntimeError, subprocess.CalledProcessError, SystemExit) as error:
        raise BenchError(f"the RTL did not compile, see {folder / 'build.log'}") from error

    # The simulator's Python takes this process's path.
    for entry in (str(ROOT), str(BENCH)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    results_xml = folder / "results.xml"
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=folder / "build",
                    test_dir=folder, results_xml=str(results_xml), testcase=testcase,
                    extra_env={"LOGIC_RESULTS": str(results), **(extra_env or {})}, log_file=folder / "cases.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the simulator stopped, see {folder / 'cases.log'}") from error
    return read_cases(results_xml, results)


def run_reset_test(folder):
    require("iverilog")
    require("vvp")
    image = folder / "reset_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", RESET_TOP,
         *[str(path) for path in sources()], str(BENCH / "reset_tb.sv")],
        capture_output=True, text=True)
    (folder / "reset_build.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"the reset test did not compile, see {folder / 'reset_build.log'}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test stopped with code {run.returncode}")
    return reset_unknowns(run.stdout)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking bench of rx_logic and its reset test")
    parser.add_argument("--case", help="run only the named cocotb tests, comma separated")
    parser.add_argument("--dump", action="store_true", help="keep every word clock of each case as JSON")
    options = parser.parse_args(argv)
    if options.dump:
        os.environ["LOGIC_DUMP"] = "1"

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        records = run_cases(folder, options.case)
        unknowns = run_reset_test(folder)
    except BenchError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 2

    failures, cases_run, figures = summarise(records)
    for record in records:
        state = "ran to its end" if record["finished"] else "did not finish"
        print(f"case {record['case']}: {state}, {record['failed']} of "
              f"{record['passed'] + record['failed']} checks failed")
        for message in record["messages"]:
            print(f"    {message}")
    print(f"failures = {failures}")
    print(f"cases_run = {cases_run}")
    print(f"reset_unknown_outputs = {unknowns}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
