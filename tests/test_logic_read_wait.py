# ------------------------------------------------------------------------------
# test_logic_read_wait.py  Calibration case against a read wait cut to zero
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

from bonedge import logic

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "term_cal_read_wait.patch"
CASE = "case_15_calibration_read_wait"


def run_case(folder, rtl):
    records = logic.run_cases(folder, testcase=CASE, rtl=rtl)
    assert [record["test"] for record in records] == [CASE]
    return logic.summarise(records)


def test_read_wait_case_passes_on_term_cal(tmp_path):
    failures, cases_run, _ = run_case(tmp_path, logic.RTL)
    assert (failures, cases_run) == (0, 1)


def test_read_wait_cut_to_zero_fails_the_case(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(logic.RTL, copy / "rtl")
    subprocess.run(["git", "apply", str(PATCH)], cwd=copy, check=True, capture_output=True)
    assert "READ_WAIT   = 8'd0;" in (copy / "rtl" / "term_cal.sv").read_text()

    failures, cases_run, _ = run_case(tmp_path / "run", copy / "rtl")
    assert cases_run == 1
    assert failures >= 4
