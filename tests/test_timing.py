# ------------------------------------------------------------------------------
# test_timing.py  Known-answer tests of the OpenSTA report reader
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from bonedge import timing

CASES = Path(__file__).parent / "cases"


def report(name):
    return timing.read_report((CASES / name).read_text())


# ------------------------------------------------------------------------------
# Worst slacks
# ------------------------------------------------------------------------------

def test_worst_setup_of_each_clock_kept_negative():
    slow = report("timing_slow.rpt")
    assert timing.clock_slack(slow, "setup", "clk_word")["slack"] == -20.685
    assert timing.clock_slack(slow, "setup", "clk_word")["endpoint"] == "filter.phase[17]$_DFFE_PN0N_/D"
    assert timing.clock_slack(slow, "setup", "clk_250")["slack"] == 0.916
    assert timing.clock_slack(slow, "setup", "clk_ref")["slack"] == 0.433
    assert timing.worst(slow["setup"]["asynchronous"])["slack"] == -6.995


def test_worst_hold_picked_in_either_order():
    fast = report("timing_fast.rpt")
    # the worst is listed last on clk_ref and clk_word
    assert timing.clock_slack(fast, "hold", "clk_ref")["slack"] == 0.195
    assert timing.clock_slack(fast, "hold", "clk_word")["endpoint"] == "prbs.history[3]$_DFF_PN0_/D"
    assert timing.clock_slack(fast, "setup", "clk_word")["slack"] == -0.725


@pytest.mark.parametrize("slacks, expected", [
    ((-3.0, -1.0), -3.0),
    ((-1.0, -3.0), -3.0),
    ((2.5, 0.5), 0.5),
    ((0.5, 2.5), 0.5),
])
def test_worst_of_unequal_slacks_in_both_orders(slacks, expected):
    rows = [{"endpoint": f"end{index}", "slack": slack} for index, slack in enumerate(slacks)]
    assert timing.worst(rows)["slack"] == expected


def test_ten_worst_endpoints_in_order_across_clocks():
    rows = timing.worst_endpoints(report("timing_slow.rpt"), count=3)
    assert [(row["clock"], row["slack"]) for row in rows] == [
        ("clk_word", -20.685), ("clk_word", -13.653), ("clk_word", -7.923)]


def test_worst_by_instance():
    found = timing.worst_by_instance(report("timing_slow.rpt"))
    assert found[("clk_word", "vote")]["slack"] == -13.653
    assert found[("clk_word", "gearbox")]["slack"] == 2.947
    assert found[("clk_ref", "top")]["endpoint"] == "trim[0]"
    assert found[("clk_ref", "calibration")]["slack"] == 0.433


def test_design_lines_and_generated_clock():
    slow = report("timing_slow.rpt")
    assert slow["design"]["cells"] == 4292
    assert slow["design"]["registers"] == 593
    assert slow["design"]["lines"] == (36, 36)
    source = timing.check_generated_clock(slow)
    assert source["source"] == "gearbox.word_clock_buffer.buffer/X"


def test_summary_lines():
    lines = timing.summary_lines({"slow": report("timing_slow.rpt"), "fast": report("timing_fast.rpt")})
    assert "clk_word slow (ss_100C_1v60): setup slack -20.685 ns, worst at filter.phase[17]$_DFFE_PN0N_/D" in lines
    assert "interpolator line ports driven by a flop: 36 of 36" in lines
    assert any(line.startswith("clk_word fast (ff_n40C_1v95): setup slack -0.725 ns, hold slack 0.083 ns")
               for line in lines)


# ------------------------------------------------------------------------------
# Reports that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "timing_truncated.rpt",
    "timing_garbled.rpt",
    "timing_swapped_columns.rpt",
])
def test_cut_garbled_or_swapped_report_fails(name):
    with pytest.raises(timing.TimingError):
        report(name)


@pytest.mark.parametrize("text", [
    "",
    "== end\n",
    (CASES / "timing_slow.rpt").read_text().replace("== setup\n", "== setup\nWarning: constraint.sdc line 16, object not found.\n"),
    (CASES / "timing_slow.rpt").read_text().replace("cells 4292\n", "cells\n"),
    (CASES / "timing_slow.rpt").read_text().replace("lines 36 36\n", ""),
    (CASES / "timing_slow.rpt").read_text().replace("lines 36 36\n", "lines 18 18\n"),
    (CASES / "timing_slow.rpt").read_text().replace("   -7.923 (VIOLATED)", "    7.923 (VIOLATED)"),
])
def test_empty_warned_or_inconsistent_report_fails(text):
    with pytest.raises(timing.TimingError):
        timing.read_report(text)


def test_missing_clock_fails():
    text = (CASES / "timing_fast.rpt").read_text()
    start = text.index("max_delay/setup group clk_word")
    fast = timing.read_report(text[:start] + text[text.index("== hold"):])
    with pytest.raises(timing.TimingError):
        timing.clock_slack(fast, "setup", "clk_word")


def test_clock_at_the_divider_flop_fails():
    with pytest.raises(timing.TimingError):
        timing.check_generated_clock(report("timing_divider_clock.rpt"))


def test_missing_netlist_or_tool_fails(tmp_path, monkeypatch):
    with pytest.raises(timing.TimingError):
        timing.run_corner("slow", tmp_path / "nothing.v", timing.ROOT / "flow" / "constraint.sdc", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(timing.TimingError):
        timing.run_corner("slow", tmp_path / "nothing.v", timing.ROOT / "flow" / "constraint.sdc", tmp_path)


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(timing.TimingError):
        timing.library_path("slow")
