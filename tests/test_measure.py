# ------------------------------------------------------------------------------
# test_measure.py  Known-answer tests for the waveform measurements
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from bonedge.measure import (MeasurementError, align, alexander_votes, circular_median, compared_pairs,
                             crossings, distinct_count, edge_check, energy_per_bit, inner_eye,
                             inner_eye_runs,                              latch_margins, phase_error, pin_power, rms_difference, sample,
                             serialise_words, shared_latency, vote_imbalance, worst)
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


def _eye_run(high, low, shift=0.0, offset=0.0):
    levels = [high if bit else low for bit in BITS]
    time, values = _staircase(levels, 100e-12, rise_shift=shift, fall_shift=shift)
    return time + offset, values, np.arange(len(BITS)) * UI + 250e-12 + offset, BITS


@pytest.mark.parametrize("order", [1, -1])
def test_eye_over_runs_takes_the_worst_of_each_class(order):
    # The first run's ones sink to 0.20 V, so its edges cross 16.667 ps either side of
    # the boundary. The second run's zeros rise to -0.25 V and its edges cross 30 ps late.
    runs = [_eye_run(0.20, -0.40), _eye_run(0.25, -0.25, shift=30e-12, offset=40 * UI)][::order]
    height, width = inner_eye_runs(runs)
    assert height == pytest.approx(0.45, abs=1e-9)
    assert width == pytest.approx(UI - 30e-12 - 16.6666667e-12, abs=1e-16)
    assert inner_eye(*runs[0])[0] == pytest.approx(0.60 if order == 1 else 0.50, abs=1e-9)


def test_eye_over_runs_rejects_another_grid():
    with pytest.raises(MeasurementError, match="grid"):
        inner_eye_runs([_eye_run(0.2, -0.4), _eye_run(0.2, -0.4, offset=40 * UI + 100e-12)])
    with pytest.raises(MeasurementError):
        inner_eye_runs([])
    with pytest.raises(MeasurementError):
        inner_eye_runs([_eye_run(0.2, -0.4)[:3]])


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


# ------------------------------------------------------------------------------
# Clock pin power
# ------------------------------------------------------------------------------

def _clock_pin(resistance):
    # A 0.8 V peak source behind the resistor into an equal resistor to 1.3 V
    # leaves 0.4 V peak at the pin, so the pin takes 0.4^2 / 2 / R.
    time = np.linspace(0.0, 10e-9, 10001)
    swing = np.sin(2 * math.pi * 1e9 * time)
    return time, 1.3 + 0.8 * swing, 1.3 + 0.4 * swing


@pytest.mark.parametrize("resistance", [50.0, 100.0])
def test_pin_power_of_a_matched_load(resistance):
    time, source, pin = _clock_pin(resistance)
    power = pin_power(time, source, pin, resistance, 2e-9, 8e-9)
    assert power == pytest.approx(0.4 ** 2 / 2 / resistance, rel=1e-4)


def test_pin_power_rejects_swapped_nodes_and_bad_input():
    time, source, pin = _clock_pin(50.0)
    with pytest.raises(MeasurementError, match="swapped"):
        pin_power(time, pin, source, 50.0, 2e-9, 8e-9)
    with pytest.raises(MeasurementError):
        pin_power(time, source, pin[:-1], 50.0, 2e-9, 8e-9)
    with pytest.raises(MeasurementError):
        pin_power(time, source, pin, 0.0, 2e-9, 8e-9)
    with pytest.raises(MeasurementError):
        pin_power(time, source, pin, 50.0, 8e-9, 12e-9)


# ------------------------------------------------------------------------------
# Edge samples
# ------------------------------------------------------------------------------

def test_edge_check_counts_a_planted_wrong_edge():
    data = np.array([0, 0, 1, 1, 1, 0, 1, 1])
    before, after = data[:-1], data[1:]
    edges = before.copy()
    assert edge_check(before, edges, after) == (4, 0)

    # A wrong sample between equal bits counts, one on a transition does not.
    planted = edges.copy()
    planted[2] ^= 1
    planted[4] ^= 1
    assert edge_check(before, planted, after) == (4, 1)


def _votes_at(shift, crossings_ps):
    """Edge samples of a clock shift ps from the bit boundary, against known crossing times."""
    data = prbs7(127)
    before, after = data[:-1], data[1:]
    transitions = np.flatnonzero(before != after)
    crossing = np.zeros(before.size)
    crossing[transitions] = np.resize(crossings_ps, transitions.size)
    edges = np.where(shift < crossing, before, after)
    return before, edges.astype(np.uint8), after, transitions.size


def test_votes_with_a_known_shift_either_way():
    # Crossings at -15, -5, +5 and +25 ps from the boundary; a clock at +10 ps
    # is after three in four of them, so three votes in four are late.
    spread = [-15.0, -5.0, 5.0, 25.0]
    before, edges, after, transitions = _votes_at(10.0, spread)
    early, late = alexander_votes(before, edges, after)
    assert early + late == transitions
    assert early == transitions // 4 + (1 if transitions % 4 > 3 else 0)
    assert late == transitions - early
    assert vote_imbalance(early, late) == pytest.approx((late - early) / transitions)
    assert vote_imbalance(early, late) > 0.4

    # The mirror image swaps the counts.
    before, edges, after, _ = _votes_at(-10.0, [-value for value in spread])
    assert alexander_votes(before, edges, after) == (late, early)
    assert vote_imbalance(late, early) == pytest.approx(-vote_imbalance(early, late))


def test_votes_of_the_edge_equal_to_the_earlier_bit_are_early():
    assert alexander_votes([0, 1, 1], [0, 1, 0], [1, 0, 0]) == (2, 1)
    assert alexander_votes([0, 1, 1], [1, 0, 1], [1, 0, 0]) == (1, 2)


def test_edge_samples_reject_bad_input():
    with pytest.raises(MeasurementError):
        edge_check([0, 1], [0, 1, 1], [0, 1])
    with pytest.raises(MeasurementError):
        edge_check([0, 1], [0, 2], [0, 1])
    with pytest.raises(MeasurementError):
        edge_check([0, 1], [0, 1], [1, 0])
    with pytest.raises(MeasurementError):
        alexander_votes([0, 1], [0, 1], [0, 1])
    with pytest.raises(MeasurementError):
        alexander_votes([], [], [])
    with pytest.raises(MeasurementError):
        vote_imbalance(0, 0)
    with pytest.raises(MeasurementError):
        vote_imbalance(-1, 3)


# ------------------------------------------------------------------------------
# Latch timing
# ------------------------------------------------------------------------------

def _latch(changes, period=1e-9, stop=20e-9):
    """Enable high for the first half of each period, and data toggling at the changes."""
    time = np.arange(0.0, stop, 1e-12)
    enable = np.where(np.mod(time, period) < period / 2, 1.8, 0.0)
    data = np.zeros_like(time)
    for change in changes:
        data = np.where(time >= change, 1.8 - data, data)
    return time, data, enable


@pytest.mark.parametrize("offset, setup, hold", [(-200e-12, 200e-12, 800e-12), (200e-12, 800e-12, 200e-12)])
def test_latch_margins_of_a_known_skew_either_way(offset, setup, hold):
    # The enable falls at 0.5 ns + k ns, and every change sits offset from a falling edge.
    changes = 0.5e-9 + np.arange(2, 18) * 1e-9 + offset
    time, data, enable = _latch(changes)
    found = latch_margins(time, data, enable, 0.9, -1, 1e-9, 19e-9)
    assert found == pytest.approx((setup, hold), abs=2e-12)

    # The same latch judged on the rising edge is half a period off.
    rising = latch_margins(time, data, enable, 0.9, 1, 1e-9, 19e-9)
    assert rising == pytest.approx((setup + 500e-12 - (1e-9 if setup > 500e-12 else 0.0),
                                    hold - 500e-12 + (1e-9 if hold < 500e-12 else 0.0)), abs=2e-12)


def test_latch_margins_take_the_least_of_each():
    closes = 0.5e-9 + np.arange(3, 15) * 1e-9
    changes = np.sort(np.concatenate((closes[:5] - 310e-12, closes[5:] + 240e-12)))
    time, data, enable = _latch(changes)
    assert latch_margins(time, data, enable, 0.9, -1, 1e-9, 19e-9) == pytest.approx((310e-12, 240e-12), abs=2e-12)


def test_latch_margins_reject_bad_input():
    time, data, enable = _latch(0.3e-9 + np.arange(2, 18) * 1e-9)
    with pytest.raises(MeasurementError, match="never closes"):
        latch_margins(time, data, np.zeros_like(time), 0.9, -1, 1e-9, 19e-9)
    with pytest.raises(MeasurementError, match="never changes"):
        latch_margins(time, np.zeros_like(time), enable, 0.9, -1, 1e-9, 19e-9)
    with pytest.raises(MeasurementError):
        latch_margins(time, data, enable, 0.9, 0, 1e-9, 19e-9)
    with pytest.raises(MeasurementError):
        latch_margins(time, data, enable, 0.9, -1, 19e-9, 1e-9)
    with pytest.raises(MeasurementError):
        latch_margins(time, data[:-1], enable, 0.9, -1, 1e-9, 19e-9)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def test_rms_difference_known_value():
    assert rms_difference([1.0, 2.0, 3.0], [1.0, 2.0, 5.0]) == pytest.approx(math.sqrt(4 / 3))
    assert rms_difference([0.1, -0.2], [0.1, -0.2]) == 0.0
    assert rms_difference([0.3, 0.3], [0.0, 0.6]) == pytest.approx(0.3)


def test_rms_difference_rejects_bad_input():
    with pytest.raises(MeasurementError):
        rms_difference([1.0, 2.0], [1.0])
    with pytest.raises(MeasurementError):
        rms_difference([], [])
    with pytest.raises(MeasurementError):
        rms_difference([1.0, float("nan")], [1.0, 2.0])


@pytest.mark.parametrize("measured, predicted, error", [
    (120e-12, 100e-12, 20e-12),
    (100e-12, 120e-12, -20e-12),
    (990e-12, 10e-12, -20e-12),
    (10e-12, 990e-12, 20e-12),
])
def test_phase_error_signed_and_wrapped(measured, predicted, error):
    instants = measured + 1e-9 * np.arange(5, 40) + np.resize([-1e-12, 0.0, 1e-12], 35)
    assert phase_error(instants, predicted, 1e-9) == pytest.approx(error, abs=1e-16)


def test_phase_error_rejects_bad_input():
    with pytest.raises(MeasurementError):
        phase_error([], 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        phase_error([1e-12], float("nan"), 1e-9)
    with pytest.raises(MeasurementError):
        phase_error([1e-12], 0.0, 0.0)


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

STREAM = prbs7(400)


def _received(start, count, latency, first_slot, flips=()):
    """What a run sending STREAM[start:start + count] captures from first_slot on."""
    sent = STREAM[start:start + count]
    index = first_slot - latency + np.arange(count - first_slot)
    received = np.where(index >= 0, sent[np.clip(index, 0, None)], 1).astype(np.uint8)
    received[list(flips)] ^= 1
    return received, first_slot, sent


def test_shared_latency_sums_errors_over_runs():
    # Received bit i holds sent bit i - 10, so the flips land on sent bits 40, 41 and 10 of the
    # first run and 90 of the second. Bit 10 lies before the window and is not counted.
    first = _received(0, 192, 22, 12, flips=(50, 51, 20))
    second = _received(128, 192, 22, 12, flips=(100,))
    runs = [(*first, (35, 163)), (*second, (35, 163))]
    assert shared_latency(runs, 40) == (22, 3, 256)
    assert compared_pairs(180, 12, 22, 35, 163)[1].tolist() == list(range(35, 163))


def test_shared_latency_shows_a_slip_in_one_run():
    # Separate searches would find 22 and 23 with no errors; one latency cannot fit both.
    first = _received(0, 192, 22, 12)
    second = _received(128, 192, 23, 12)
    latency, errors, compared = shared_latency([(*first, (35, 163)), (*second, (35, 163))], 40)
    assert latency in (22, 23)
    assert errors > 20
    assert compared == 256


def test_shared_latency_rejects_bad_input():
    first = _received(0, 192, 22, 12)
    with pytest.raises(MeasurementError):
        shared_latency([], 40)
    with pytest.raises(MeasurementError):
        shared_latency([(*first, (35, 60))], 40)
    with pytest.raises(MeasurementError):
        shared_latency([(*first, (35, 400))], 40)
    with pytest.raises(MeasurementError):
        shared_latency([(first[0], first[1], first[2])], 40)
    with pytest.raises(MeasurementError):
        shared_latency([(np.append(first[0], 2), first[1], first[2], (35, 163))], 40)


def test_distinct_count():
    assert distinct_count([np.arange(35, 163), np.arange(163, 291)]) == 256
    assert distinct_count([[], [4, 5]]) == 2
    with pytest.raises(MeasurementError, match="twice"):
        distinct_count([np.arange(35, 163), np.arange(162, 290)])
    with pytest.raises(MeasurementError, match="twice"):
        distinct_count([[1, 2, 2]])
    with pytest.raises(MeasurementError):
        distinct_count([])
    with pytest.raises(MeasurementError):
        distinct_count([[1.5, 2.0]])
