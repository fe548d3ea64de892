# ------------------------------------------------------------------------------
# test_prbs.py  Known-answer tests for the PRBS patterns and PWL stimulus
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from bonedge.measure import MeasurementError
from bonedge.prbs import prbs7, prbs31, pwl_differential


def _bits(text):
    return np.array([int(character) for character in text.replace(" ", "")], dtype=np.uint8)


# ------------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------------

# One full period from the all-ones state, bit 0 first.
PRBS7_FROM_7F = _bits(
    "0000001 0000011 0000101 0001111 0010001 0110011 1010100 1111101 0000111"
    " 0001001 0011011 0101101 1110110 0011010 0101110 1110011 0010101 0111111"
    " 1")


def test_prbs7_first_period_from_all_ones():
    bits = prbs7(127)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits, PRBS7_FROM_7F)


def test_prbs7_period_is_127():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], bits[shift:shift + 127])


def test_prbs7_seed_is_oldest_bit_first():
    # The last 7 bits sent, oldest as the most significant, resume the stream.
    bits = prbs7(127)
    for start in (0, 9, 30, 57, 100):
        seed = int("".join(str(bit) for bit in bits[start:start + 7]), 2)
        assert np.array_equal(prbs7(20, seed=seed), bits[start + 7:start + 27])


def test_prbs7_other_seed_is_a_rotation():
    bits = prbs7(2 * 127)
    other = prbs7(127, seed=0x01)
    assert any(np.array_equal(other, bits[shift:shift + 127]) for shift in range(127))
    assert not np.array_equal(other, bits[:127])


def test_prbs7_recurrence():
    bits = prbs7(500, seed=0x35).astype(int)
    assert np.array_equal(bits[7:], bits[:-7] ^ bits[1:-6])


# ------------------------------------------------------------------------------
# PRBS31
# ------------------------------------------------------------------------------

def test_prbs31_first_bits_from_all_ones():
    expected = _bits("0000000000000000000000000000111 0000000000000000000000000111111 00")
    assert np.array_equal(prbs31(64), expected)


def test_prbs31_recurrence_and_balance():
    bits = prbs31(20000, seed=0x12345678).astype(int)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert 0.48 < bits.mean() < 0.52


@pytest.mark.parametrize("function, seed", [
    (prbs7, 0), (prbs7, 0x80), (prbs7, -1), (prbs7, 1.5),
    (prbs31, 0), (prbs31, 1 << 31),
])
def test_prbs_rejects_bad_seed(function, seed):
    with pytest.raises(MeasurementError):
        function(10, seed=seed)


@pytest.mark.parametrize("count", [0, -5, 2.0, None])
def test_prbs_rejects_bad_count(count):
    with pytest.raises(MeasurementError):
        prbs7(count)


# ------------------------------------------------------------------------------
# PWL stimulus
# ------------------------------------------------------------------------------

def test_pwl_points_only_at_changes():
    points = pwl_differential([1, 1, 0, 1], bit_time=500e-12, rise_time=60e-12,
                              amplitude=0.8, start=1e-9)
    expected = [
        (1.000e-9,  0.4),
        (1.970e-9,  0.4),
        (2.030e-9, -0.4),
        (2.470e-9, -0.4),
        (2.530e-9,  0.4),
        (3.000e-9,  0.4),
    ]
    assert len(points) == len(expected)
    for (time, value), (expected_time, expected_value) in zip(points, expected):
        assert time == pytest.approx(expected_time, abs=1e-18)
        assert value == pytest.approx(expected_value, abs=1e-12)


def test_pwl_edges_centred_on_boundaries():
    bits = prbs7(40)
    points = pwl_differential(bits, bit_time=500e-12, rise_time=100e-12, amplitude=1.0)
    time = np.array([point[0] for point in points])
    value = np.array([point[1] for point in points])
    assert np.all(np.diff(time) > 0.0)

    boundaries = np.flatnonzero(np.diff(bits.astype(int))) + 1
    assert np.allclose(np.interp(boundaries * 500e-12, time, value), 0.0, atol=1e-12)
    centres = (np.arange(bits.size) + 0.5) * 500e-12
    assert np.allclose(np.interp(centres, time, value), np.where(bits == 1, 0.5, -0.5))


@pytest.mark.parametrize("arguments", [
    dict(bits=[], bit_time=500e-12, rise_time=60e-12, amplitude=1.0),
    dict(bits=[0, 2], bit_time=500e-12, rise_time=60e-12, amplitude=1.0),
    dict(bits=[0, 1], bit_time=500e-12, rise_time=500e-12, amplitude=1.0),
    dict(bits=[0, 1], bit_time=500e-12, rise_time=0.0, amplitude=1.0),
    dict(bits=[0, 1], bit_time=0.0, rise_time=60e-12, amplitude=1.0),
    dict(bits=[0, 1], bit_time=500e-12, rise_time=60e-12, amplitude=-1.0),
    dict(bits=[0, 1], bit_time=500e-12, rise_time=60e-12, amplitude=float("nan")),
])
def test_pwl_rejects_bad_input(arguments):
    with pytest.raises(MeasurementError):
        pwl_differential(**arguments)
