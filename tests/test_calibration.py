# ------------------------------------------------------------------------------
# test_calibration.py  Known answers for the calibration run's result
# ------------------------------------------------------------------------------

import pytest

from bonedge import calibration
from bonedge.measure import MeasurementError

VDD = 1.8


def log(**levels):
    values = {"trim0_v": 0, "trim1_v": 0, "trim2_v": 0, "trim3_v": 0, "trim4_v": 0,
              "done_v": VDD, "fail_v": 0, "timed_out_v": 0}
    values.update(levels)
    return "\n".join(f"{name:<20}=  {value:.6e}" for name, value in values.items()) + "\n"


def test_code_from_the_trim_lines():
    result = calibration.read(log(trim1_v=VDD, trim2_v=VDD, trim4_v=VDD), VDD)
    assert result.code == 22
    assert result.done and not result.fail and not result.timed_out


@pytest.mark.parametrize("bit", range(5))
def test_each_line_has_its_weight(bit):
    assert calibration.read(log(**{f"trim{bit}_v": 1.7}), VDD).code == 1 << bit


def test_failure_at_a_rail_is_reported_with_the_code():
    result = calibration.read(log(trim0_v=VDD, trim1_v=VDD, trim2_v=VDD, trim3_v=VDD, trim4_v=VDD, fail_v=VDD), VDD)
    assert result.code == 31
    assert result.fail


def test_time_out_is_reported():
    result = calibration.read(log(done_v=0, timed_out_v=VDD), VDD)
    assert result.timed_out and not result.done


def test_search_that_never_ended_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.read(log(done_v=0), VDD)


def test_missing_measure_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("trim3_v"))
    with pytest.raises(calibration.CalibrationError):
        calibration.read(text, VDD)


def test_level_beyond_the_supply_is_not_taken():
    with pytest.raises(calibration.CalibrationError):
        calibration.read(log(trim2_v=5.0), VDD)


def test_garbled_log_fails():
    with pytest.raises(MeasurementError):
        calibration.read("trim0_v = nonsense\n", VDD)


def test_search_time_covers_six_comparisons():
    assert calibration.search_time() == pytest.approx(40e-9 + 6 * 13 * 8e-9 + 32e-9)
