# ------------------------------------------------------------------------------
# test_measure.py  Known-answer tests for the waveform measurements
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from bonedge.measure import (MeasurementError, align, circular_median, crossings,
                             energy_per_bit, inner_eye, sample, serialise_words, worst)
from bonedge.prbs import prbs7, pwl_differential

UI = 500e-12


def _staircase(levels, rise_time, rise_shift=0.0, fall_shift=0.0):
    """Flat level per bit, linear edges of rise_time centred on each boundary plus a shift."""
    time = [0.0]
    values = [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        shift = rise_shift if levels[index] > levels[index - 1] else fall_shift
        boundary = index * UI + shift
        time += [boundary - 0.5 * rise_time, boundary + 0.5 * rise_time]
        values += [levels[index - 1], levels[index]]
    time.append(len(levels) * UI)
    values.append(levels[-1])
    return np.array(time), np.array(values)


# ------------------------------------------------------------------------------
# Sampling and crossings
# ------------------------------------------------------------------------------

def test_sample_interpolates():
    time = [0.0, 1e-9, 2e-9]
    values = [0.0, 1.0, -1.0]
    assert np.allclose(sample(time, values, [0.25e-9, 1.5e-9, 2e-9]), [0.25, 0.0, -1.0])


@pytest.mark.parametrize("instants", [[-1e-12], [2.001e-9], []])
def test_sample_rejects_instants_outside(instants):
    with pytest.raises(MeasurementError):
        sample([0.0, 1e-9, 2e-9], [0.0, 1.0, -1.0], instants)


def test_sample_rejects_garbled_waveform():
    with pytest.raises(MeasurementError):
        sample([0.0, 1e-9, 1e-9], [0.0, 1.0, 2.0], [0.5e-9])
    with pytest.raises(MeasurementError):
        sample([0.0, 1e-9], [0.0, float("nan")], [0.5e-9])
    with pytest.raises(MeasurementError):
        sample([0.0, 1e-9, 2e-9], [0.0, 1.0], [0.5e-9])


def test_crossings_of_a_sine():
    # sin(2 pi f t) = +0.5 rising at 1/12 and falling at 5/12 of each period.
    frequency = 1e9
    time = np.arange(0.0, 3e-9 + 0.5e-12, 1e-12)
    values = np.sin(2 * math.pi * frequency * time)
    period = 1 / frequency

    rising = crossings(time, values, threshold=0.5, direction=1)
    falling = crossings(time, values, threshold=0.5, direction=-1)
    both = crossings(time, values, threshold=0.5)
    assert rising == pytest.approx(period * (np.arange(3) + 1 / 12), abs=1e-14)
    assert falling == pytest.approx(period * (np.arange(3) + 5 / 12), abs=1e-14)
    assert both == pytest.approx(np.sort(np.concatenate((rising, falling))), abs=1e-14)

    # At -0.5 the edges fall at 7/12 and rise at 11/12.
    assert crossings(time, values, -0.5, 1) == pytest.approx(period * (np.arange(3) + 11 / 12), abs=1e-14)
    assert crossings(time, values, -0.5, -1) == pytest.approx(period * (np.arange(3) + 7 / 12), abs=1e-14)


def test_crossings_touching_sample_counts_once_each_way():
    times = crossings([0.0, 1.0, 2.0, 3.0], [-1.0, 0.0, -1.0, 1.0])
    assert times == pytest.approx([1.0, 1.0, 2.5])


def test_crossings_rejects_bad_input():
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0, 1.0], direction=2)
    with pytest.raises(MeasurementError):
        crossings([0.0], [0.0])
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0, float("inf")])


# ------------------------------------------------------------------------------
# Circular median
# ------------------------------------------------------------------------------

def test_circular_median_straddling_wrap():
    period = 500e-12
    phases = np.array([490e-12, 495e-12, 5e-12, 10e-12, 15e-12])
    times = phases + np.array([3, 8, 11, 20, 41]) * period
    assert circular_median(times, period) == pytest.approx(5e-12, abs=1e-18)

    phases = np.array([470e-12, 480e-12, 490e-12, 5e-12])
    assert circular_median(phases + 7 * period, period) == pytest.approx(485e-12, abs=1e-18)


def test_circular_median_inside_period():
    assert circular_median([100e-12, 130e-12, 120e-12], 500e-12) == pytest.approx(120e-12, abs=1e-18)
    assert 0.0 <= circular_median([-1e-12, -2e-12, -3e-12], 500e-12) < 500e-12


def test_circular_median_rejects_bad_input():
    with pytest.raises(MeasurementError):
        circular_median([], 500e-12)
    with pytest.raises(MeasurementError):
        circular_median([1e-12], 0.0)
    with pytest.raises(MeasurementError):
        circular_median([1e-12, float("nan")], 500e-12)


# ------------------------------------------------------------------------------
# Inner eye
# ------------------------------------------------------------------------------

def test_eye_of_clean_nrz():
    bits = prbs7(127)
    points = pwl_differential(bits, UI, 60e-12, 0.8)
    time = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    instants = (np.arange(bits.size) + 0.5) * UI
    height, width = inner_eye(time, values, instants, bits)
    assert height == pytest.approx(0.8, abs=1e-12)
    assert width == pytest.approx(UI, abs=1e-15)


BITS = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0]


def _skewed_eye():
    # Levels +0.25 and -0.35 with 100 ps edges, rising edges 20 ps late and
    # falling edges 30 ps early. A rising edge runs from b - 30 to b + 70 ps and
    # crosses zero 0.35/0.6 of the way, at b + 28.333 ps. A falling edge runs
    # from b - 80 to b + 20 ps and crosses at b - 38.333 ps. The opening is
    # therefore 500 - 38.333 - 28.333 = 433.333 ps.
    levels = [0.25 if bit else -0.35 for bit in BITS]
    return _staircase(levels, 100e-12, rise_shift=20e-12, fall_shift=-30e-12)


@pytest.mark.parametrize("phase", [200e-12, 250e-12, 300e-12])
def test_eye_with_skewed_edges_at_settled_phase(phase):
    time, values = _skewed_eye()
    instants = np.arange(len(BITS)) * UI + phase
    height, width = inner_eye(time, values, instants, BITS)
    assert height == pytest.approx(0.60, abs=1e-9)
    assert width == pytest.approx(433.333333e-12, abs=1e-15)


def test_eye_with_skewed_edges_on_rising_edge():
    # At b + 40 ps a rising edge is 70% of the way up (0.07 V); a falling edge
    # has settled at -0.35 V.
    time, values = _skewed_eye()
    instants = np.arange(len(BITS)) * UI + 40e-12
    height, width = inner_eye(time, values, instants, BITS)
    assert height == pytest.approx(0.42, abs=1e-9)
    assert width == pytest.approx(433.333333e-12, abs=1e-15)


def test_eye_closed_gives_negative_height():
    # An isolated 1 only reaches -0.05 V and the 0 after a run of 1s stays at
    # +0.05 V, so the eye is closed by 0.1 V.
    bits = [0, 1, 0, 0, 1, 1, 1, 0, 1, 0]
    levels = [-0.35, -0.05, -0.35, -0.35, 0.25, 0.25, 0.25, 0.05, 0.25, -0.35]
    time, values = _staircase(levels, 100e-12)
    instants = (np.arange(len(bits)) + 0.5) * UI
    height, width = inner_eye(time, values, instants, bits)
    assert height == pytest.approx(-0.10, abs=1e-9)
    assert 0.0 < width <= UI


def test_eye_rejects_bad_input():
    time, values = _skewed_eye()
    instants = np.arange(len(BITS)) * UI + 200e-12
    with pytest.raises(MeasurementError):
        inner_eye(time, values, instants, BITS[:-1])
    with pytest.raises(MeasurementError):
        inner_eye(time, values, instants, [1] * len(BITS))
    with pytest.raises(MeasurementError):
        inner_eye(time, values, instants + UI, BITS)
    with pytest.raises(MeasurementError):
        inner_eye(time, values, instants * np.linspace(1.0, 1.01, len(BITS)), BITS)

    # Levels that never cross zero leave no width to measure.
    with pytest.raises(MeasurementError):
        inner_eye(time, values + 1.0, instants, BITS)


# ------------------------------------------------------------------------------
# Alignment and words
# ------------------------------------------------------------------------------

def test_align_finds_lag_and_planted_errors():
    sent = prbs7(300)
    received = np.concatenate((np.ones(5, dtype=np.uint8), sent[:295]))
    for position in (40, 41, 200):
        received[position] ^= 1
    assert align(received, sent, 20) == (5, 3, 295)


def test_align_tie_goes_to_smallest_lag():
    sent = np.tile([0, 1], 40)
    assert align(sent, sent, 6) == (0, 0, 80)

    received = np.concatenate(([1, 0, 1], sent[:77]))
    assert align(received, sent, 6)[:2] == (1, 0)


def test_align_rejects_bad_input():
    with pytest.raises(MeasurementError):
        align(prbs7(10), prbs7(10), 8)
    with pytest.raises(MeasurementError):
        align([0, 1, 2, 1], [0, 1, 0, 1], 1)
    with pytest.raises(MeasurementError):
        align([], [0, 1], 0)
    with pytest.raises(MeasurementError):
        align(prbs7(50), prbs7(50), -1)


def test_serialise_words_bit_zero_first():
    assert serialise_words([0b0011, 0b0110], 4).tolist() == [1, 1, 0, 0, 0, 1, 1, 0]
    bits = serialise_words([0x0001, 0x8000], 16)
    assert bits.dtype == np.uint8
    assert bits.tolist() == [1] + [0] * 30 + [1]


@pytest.mark.parametrize("words, width", [([], 16), ([0x10000], 16), ([-1], 16),
                                          ([1.5], 16), ([1], 0), ("0101", 4)])
def test_serialise_words_rejects_bad_input(words, width):
    with pytest.raises(MeasurementError):
        serialise_words(words, width)


# ------------------------------------------------------------------------------
# Energy and worst case
# ------------------------------------------------------------------------------

def test_energy_of_constant_current():
    # 2 mA from 1.8 V is 3.6 mW, or 1.8 pJ a bit at 2 Gb/s.
    time = np.linspace(0.0, 4e-9, 41)
    current = np.full(time.size, -2e-3)
    assert energy_per_bit(time, current, 1.8, 2e9, 1e-9, 3e-9) == pytest.approx(1.8e-12, rel=1e-12, abs=0.0)


def test_energy_is_time_weighted():
    # The current ramps from -1 mA at 0 to -3 mA at 4 ns on an uneven grid. Its
    # mean over 0.25 to 2.25 ns is the value at 1.25 ns, -1.625 mA.
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.7, 1.5, 2.6, 4.0]) * 1e-9
    current = -1e-3 - 0.5e-3 * time / 1e-9
    energy = energy_per_bit(time, current, 1.8, 2e9, 0.25e-9, 2.25e-9)
    assert energy == pytest.approx(1.8 * 1.625e-3 / 2e9, rel=1e-12, abs=0.0)


def test_energy_rejects_bad_input():
    time = np.linspace(0.0, 4e-9, 41)
    with pytest.raises(MeasurementError):
        energy_per_bit(time, np.full(time.size, 2e-3), 1.8, 2e9, 1e-9, 3e-9)
    with pytest.raises(MeasurementError):
        energy_per_bit(time, np.full(time.size, -2e-3), 1.8, 2e9, 3e-9, 1e-9)
    with pytest.raises(MeasurementError):
        energy_per_bit(time, np.full(time.size, -2e-3), 1.8, 2e9, 1e-9, 5e-9)
    with pytest.raises(MeasurementError):
        energy_per_bit(time, np.full(time.size, -2e-3), 0.0, 2e9, 1e-9, 3e-9)


@pytest.mark.parametrize("values, pick, expected", [
    ([2.0, 9.0], "max", (1, 9.0)),
    ([9.0, 2.0], "max", (0, 9.0)),
    ([2.0, 9.0], "min", (0, 2.0)),
    ([9.0, 2.0], "min", (1, 2.0)),
    ([-1.0, -4.0, 3.0], "min", (1, -4.0)),
    ([-1.0, -4.0, 3.0], "max", (2, 3.0)),
])
def test_worst_picks(values, pick, expected):
    assert worst(values, pick) == expected


@pytest.mark.parametrize("values, pick", [([], "max"), ([1.0, float("nan")], "min"),
                                          ([1.0, 2.0], "largest")])
def test_worst_rejects_bad_input(values, pick):
    with pytest.raises(MeasurementError):
        worst(values, pick)
