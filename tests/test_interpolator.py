# ------------------------------------------------------------------------------
# test_interpolator.py  Interpolator code to line mapping
# ------------------------------------------------------------------------------

import math

import pytest

from bonedge import interpolator
from bonedge.measure import MeasurementError


def phase_deg(code):
    weight_i, weight_q = interpolator.weights(code)
    return math.degrees(math.atan2(weight_q, weight_i)) % 360


@pytest.mark.parametrize("code, ones, sign", [
    (0, 0, [0, 0]), (5, 5, [0, 0]), (15, 15, [0, 0]), (16, 16, [1, 0]), (17, 15, [1, 0]),
    (32, 0, [1, 1]), (40, 8, [1, 1]), (48, 16, [0, 1]), (63, 1, [0, 1]),
])
def test_known_lines(code, ones, sign):
    therm, found = interpolator.lines(code)
    assert therm == [1] * ones + [0] * (16 - ones)
    assert found == sign


def test_weights_follow_the_quadrants():
    assert interpolator.weights(0) == (16, 0)
    assert interpolator.weights(16) == (0, 16)
    assert interpolator.weights(20) == (-4, 12)
    assert interpolator.weights(32) == (-16, 0)
    assert interpolator.weights(52) == (4, -12)


def test_phase_rises_monotonically_within_a_step_of_ideal():
    phases = [phase_deg(code) for code in range(64)]
    for code in range(64):
        step = (phases[(code + 1) % 64] - phases[code]) % 360
        assert 0 < step < 2 * 5.625
        assert abs((phases[code] - code * 5.625 + 180) % 360 - 180) < 5.625


def test_adjacent_codes_change_one_unit_and_only_an_empty_sign():
    for code in range(64):
        following = (code + 1) % 64
        therm, sign = interpolator.lines(code)
        therm_next, sign_next = interpolator.lines(following)
        assert sum(a != b for a, b in zip(therm, therm_next)) == 1
        for pair in range(2):
            if sign[pair] != sign_next[pair]:
                weights = (interpolator.weights(code), interpolator.weights(following))
                # the pair whose sign flips carries no unit at one end of the step
                assert 0 in (weights[0][pair], weights[1][pair])


def test_q_slice_is_one_quadrant_on():
    assert interpolator.q_code(0) == 16
    assert interpolator.q_code(50) == 2
    for code in range(64):
        assert (phase_deg(interpolator.q_code(code)) - phase_deg(code)) % 360 == pytest.approx(90, abs=1e-9)


@pytest.mark.parametrize("code", [-1, 64, 3.0, "7", None, True])
def test_bad_codes_fail(code):
    with pytest.raises(MeasurementError):
        interpolator.lines(code)
