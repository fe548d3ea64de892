# ------------------------------------------------------------------------------
# test_calibration.py  Known answers for the calibration run and its deck
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from bonedge import calibration
from bonedge.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
LOG   = (CASES / "calibration_tt.log").read_text()


def changed(text, old, new):
    assert old in text
    return text.replace(old, new)


# ------------------------------------------------------------------------------
# Log of a run
# ------------------------------------------------------------------------------

def test_run_at_tt_gives_its_code():
    result = calibration.parse_log(LOG)
    assert result.code == 15
    assert result.done and not result.fail and not result.timed_out
    assert result.rdiff_ohm == pytest.approx((100.122, 99.066), abs=1e-9)


def test_failure_at_a_rail_keeps_the_rail_code():
    text = changed(changed(LOG, "trim_code = 15", "trim_code = 31"), "cal_fail = 0", "cal_fail = 1")
    result = calibration.parse_log(text)
    assert result.code == 31
    assert result.fail and result.done and not result.timed_out


def test_time_out_is_reported():
    text = changed(changed(LOG, "cal_timed_out = 0", "cal_timed_out = 1"), "cal_fail = 0", "cal_fail = 1")
    result = calibration.parse_log(text)
    assert result.timed_out and result.fail


@pytest.mark.parametrize("old, new", [
    ("trim_code = 15", ""),
    ("trim_code = 15", "trim_code = 15\ntrim_code = 16"),
    ("trim_code = 15", "trim_code = "),
    ("trim_code = 15", "trim_code = 15 16"),
    ("trim_code = 15", "trim_code = 15.5"),
    ("trim_code = 15", "trim_code = 32"),
    ("trim_code = 15", "trim_code = -1"),
    ("trim_code = 15", "trim_code = fifteen"),
    ("cal_done = 1", "cal_done = 2"),
    ("cal_fail = 0", "cal_fail = nan"),
    ("cal_timed_out = 0", ""),
    ("rdiff_ohm = 99.066", ""),
    ("rdiff_ohm = 99.066", "rdiff_ohm = -99.066"),
    ("rdiff_ohm = 100.122", "rdiff_ohm = inf"),
])
def test_garbled_log_fails(old, new):
    with pytest.raises(calibration.CalibrationError):
        calibration.parse_log(changed(LOG, old, new))


@pytest.mark.parametrize("text", ["", "   \n", None])
def test_missing_log_fails(text):
    with pytest.raises(calibration.CalibrationError):
        calibration.parse_log(text)


def test_log_cut_short_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.parse_log(LOG[:LOG.index("rdiff_ohm")])


def test_failure_is_one_the_lane_catches():
    assert issubclass(calibration.CalibrationError, MeasurementError)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

BENCH = calibration.DECK.read_text()


def test_lane_runs_the_bench_deck():
    body = calibration.deck_body(BENCH, "* INCLUDES")
    assert body.startswith("* INCLUDES\n")
    assert "Bonedge termination" not in body
    assert '.include "spice/' not in body
    assert 'sim_args=["./term_cal.vvp"]' in body and "$ROOT" not in body
    assert not re.search(r"(?im)^\.end\s*$", body)
    for line in ("tran 0.5n $&t_end", "echo \"trim_code = $&code\"", "echo \"rdiff_ohm = $&rdiff_low\""):
        assert line in body


def test_deck_code_weights_each_trim_line_by_its_bit():
    formula = re.search(r"(?m)^let code = (.*)$", BENCH)[1]
    terms = re.findall(r"(?:(\d+) \* )?\(trim(\d)_v gt half\)", formula)
    assert {int(line): int(weight or 1) for weight, line in terms} == {0: 1, 1: 2, 2: 4, 3: 8, 4: 16}


@pytest.mark.parametrize("old, new", [
    ('.include "spice/ctle.spice"\n', ""),
    ('.include "spice/ctle.spice"\n', '.include "spice/ctle.spice"\n.include "spice/demux.spice"\n'),
    ('sim_args=["$ROOT/build/term_cal.vvp"]', 'sim_args=["term_cal.vvp"]'),
])
def test_deck_that_changed_its_levels_or_logic_fails(old, new):
    with pytest.raises(calibration.CalibrationError):
        calibration.deck_body(changed(BENCH, old, new), "* INCLUDES")


def test_deck_without_title_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.deck_body(BENCH[BENCH.index("\n") + 1:], "* INCLUDES")


def test_missing_logic_fails(tmp_path, monkeypatch):
    class Setup:
        folder = tmp_path

        def includes(self, *names):
            return ""

    monkeypatch.setattr(calibration, "LOGIC", tmp_path / "nowhere.vvp")
    with pytest.raises(calibration.CalibrationError):
        calibration.calibrate(Setup())
