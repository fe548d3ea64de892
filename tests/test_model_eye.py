# ------------------------------------------------------------------------------
# test_model_eye.py  Known answers of the pulse, CTLE and eye model
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from bonedge import channel as board
from bonedge import prbs
from bonedge.measure import MeasurementError
from bonedge.model import blocks, ctle, eye, pulse
from bonedge.model.parameters import CLOCK_PERIOD, CODE_STEP, ideal_phase_table, nominal

CASES = Path(__file__).parent / "cases"
UI = eye.UI
STEP = 1e-12


def cursor_pulse(cursors, main, start=2e-9):
    """Piecewise-linear pulse through the given cursors, one UI apart, peak at cursors[main]."""
    knots = start + UI * np.arange(-1, len(cursors) + 1)
    values = np.concatenate([[0.0], cursors, [0.0]])
    time = np.arange(knots[0], knots[-1], STEP)
    return time, np.interp(time, knots, values), start + main * UI


# ------------------------------------------------------------------------------
# Peak distortion
# ------------------------------------------------------------------------------

def test_peak_distortion_of_known_cursors():
    time, values, peak = cursor_pulse([0.05, 0.5, 0.1, -0.05, 0.02], main=1)
    near, main = eye.cursors(time, values, peak)
    assert near[main] == pytest.approx(0.5)
    assert eye.worst_levels(near, main) == pytest.approx((0.28, -0.28))
    assert eye.peak_distortion_height(near, main) == pytest.approx(0.56)


def test_peak_distortion_eye_centre_and_width():
    time, values, peak = cursor_pulse([0.5, 0.1], main=0)
    found = eye.peak_distortion_eye(time, values)
    assert found.peak == pytest.approx(peak)
    assert found.height_at(0.0) == pytest.approx(0.8, abs=2e-3)
    # Height 2 (0.4 + x) left of the peak and 2 (0.4 - 0.8 x) right of it (x in UI)
    assert found.opening[0] == pytest.approx(-0.4 * UI, abs=2e-12)
    assert found.opening[1] == pytest.approx(+0.5 * UI, abs=2e-12)
    assert found.centre == pytest.approx(0.05 * UI, abs=2e-12)


def test_closed_eye_has_no_width():
    time, values, _ = cursor_pulse([0.3, 0.2, 0.2], main=0)
    found = eye.peak_distortion_eye(time, values)
    assert found.width == 0.0 and found.height_at(found.centre) < 0


# ------------------------------------------------------------------------------
# Peak distortion against a PRBS7 eye (R7)
# ------------------------------------------------------------------------------

def test_methods_agree_on_a_short_pulse():
    # Six positive postcursors: PRBS7 holds 0000001 and 1111110, the worst patterns.
    time, values, peak = cursor_pulse([0.5, 0.12, 0.08, 0.05, 0.03, 0.02, 0.01], main=0)
    near, main = eye.cursors(time, values, peak)
    bits = prbs.prbs7(127 * 3)
    assert eye.superposed_eye_height(time, values, bits, 0.0, 127) == pytest.approx(
        eye.peak_distortion_height(near, main), abs=1e-9)


def test_peak_distortion_is_below_prbs7_on_a_skin_loss_tail():
    tail = 0.06 * np.arange(1, 80) ** -1.5
    time, values, peak = cursor_pulse(np.concatenate([[0.5], tail]), main=0)
    near, main = eye.cursors(time, values, peak)
    distortion = eye.peak_distortion_height(near, main)
    superposed = eye.superposed_eye_height(time, values, prbs.prbs7(127 * 4), 0.0, 127)
    assert distortion == pytest.approx(2 * (0.5 - tail.sum()), abs=1e-9)
    assert superposed > distortion * 1.05


# ------------------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------------------

def test_waveform_of_a_triangle_pulse_and_the_held_first_bit():
    # Shifted by whole UIs, triangles two UI wide add to their peak everywhere.
    time = np.arange(0.0, 6 * UI, STEP)
    values = np.interp(time, [2 * UI, 3 * UI, 4 * UI], [0.0, 0.4, 0.0], left=0.0, right=0.0)
    bits = [1, 0, 0, 1, 1]
    centres = 3 * UI + UI * np.arange(5)
    found = eye.linear_waveform(time, values, bits, centres)
    assert found == pytest.approx([0.4, -0.4, -0.4, 0.4, 0.4])
    assert eye.linear_waveform(time, values, bits, [-20 * UI])[0] == pytest.approx(0.4)
    assert eye.linear_waveform(time, values, [0] + bits[1:], [-20 * UI])[0] == pytest.approx(-0.4)
    with pytest.raises(MeasurementError):
        eye.linear_waveform(time, values, [1, 2], centres)
    with pytest.raises(MeasurementError):
        eye.linear_waveform(time, values, bits, [np.nan])


def rc_pulse(time, tau):
    """One-UI rectangular bit from t = 0 through a first-order low pass of unit DC gain."""
    rising = 1 - np.exp(-np.clip(time, 0, UI) / tau)
    falling = (np.exp(UI / tau) - 1) * np.exp(-np.maximum(time, UI) / tau)
    return np.where(time < 0, 0.0, np.where(time < UI, rising, falling))


@pytest.mark.parametrize("bits", [[1, 0, 0, 1, 1, 0, 1], [0, 1, 1, 0, 0, 1, 0]])
def test_level_before_bit_0_holds_the_settled_value(bits):
    # The stored pulse stops at 4 UI, where 2 % of a unit level's step is still
    # to come, so the held level must come from the settled value given.
    tau = 1.0 * UI
    time = np.arange(0.0, 4 * UI, 0.1e-12)
    instants = UI * np.array([0.25, 0.9, 1.5, 2.2, 3.1, 3.9])
    levels = 2.0 * np.array(bits) - 1.0
    expected = levels[0] + sum((level - levels[0]) * rc_pulse(instants - k * UI, tau)
                               for k, level in enumerate(levels))
    found = eye.linear_waveform(time, rc_pulse(time, tau), bits, instants, settled=1.0)
    assert found == pytest.approx(expected, abs=1e-6)
    assert abs(found[0] - levels[0]) < 1e-6


@pytest.mark.parametrize("first", [1, 0])
def test_model_waveform_starts_at_the_dc_divider(first):
    # Far end 2 x 50 ohm, trace 2 x 8 ohm at DC, ideal 100 ohm termination
    parameters = nominal()
    divider = 100.0 / (100.0 + 2 * pulse.SOURCE_R + 2 * board.R_DC * board.LENGTH)
    held = divider * abs(parameters.ctle_transfer[0]) * pulse.SWING
    found = eye.waveform(parameters, [first, 1 - first, first], [0.5 * UI])[0]
    assert found == pytest.approx((2 * first - 1) * held, rel=1e-6)


# ------------------------------------------------------------------------------
# Large-signal CTLE
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sweep", [
    np.linspace(-1.0, 1.0, 201),
    np.arange(-1.0, 1.0 + 1e-9, 0.01),
    np.linspace(-0.995, 0.995, 200),
])
def test_slope_at_zero_is_centred(sweep):
    # Slope 2 with a square-law bend: one-sided differences over two steps read 2.05 or 1.95.
    output = 2.0 * sweep + 5.0 * sweep ** 2 + 0.1
    assert ctle.slope_at_zero(sweep, output) == pytest.approx(2.0, rel=1e-9)
    assert ctle.slope_at_zero(sweep, -output) == pytest.approx(-2.0, rel=1e-9)


def test_compression_normalised_to_the_ac_gain():
    u = np.linspace(-1, 1, 201)
    amplitude, scale = 0.9, 0.5
    dc_slope = amplitude / scale
    gain = 1.1 * dc_slope
    curve = ctle.compression_curve(u, amplitude * np.tanh(u / scale) + 0.01, gain)
    small = ctle.compress(curve, np.array([1e-3]))[0]
    assert small == pytest.approx(1e-3, rel=1e-3)
    expected = (gain / dc_slope) * amplitude * np.tanh(0.8 / gain / scale)
    assert ctle.compress(curve, np.array([0.8]))[0] == pytest.approx(expected, rel=2e-3)
    assert ctle.compress(curve, np.array([-0.8]))[0] == pytest.approx(-expected, rel=2e-3)
    assert ctle.compression_db(curve, 0.8) == pytest.approx(20 * np.log10(0.8 / expected), abs=0.02)


def test_compression_rejects_bad_sweeps():
    u = np.linspace(-1, 1, 21)
    with pytest.raises(MeasurementError):
        ctle.compression_curve(u, np.sin(4 * u), 1.0)
    with pytest.raises(MeasurementError):
        ctle.compression_curve(np.linspace(0.1, 1, 21), u, 1.0)
    with pytest.raises(MeasurementError):
        ctle.compression_curve(u, -u, 1.0)
    with pytest.raises(MeasurementError):
        ctle.compression_curve(u[::-1], u, 1.0)


# ------------------------------------------------------------------------------
# Reflections
# ------------------------------------------------------------------------------

def test_return_loss_of_50_ohm_with_a_known_capacitor():
    frequency = 2e9
    side = 1 / (1 / 50 + 2j * np.pi * frequency * 200e-15)
    x = 2 * np.pi * frequency * 50 * 200e-15
    expected = -20 * np.log10(x / np.sqrt(4 + x ** 2))
    assert pulse.return_loss_db(2 * side) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(24.05, abs=0.01)


def test_matched_line_into_50_ohm_and_a_capacitor(monkeypatch):
    delay = 1e-9
    monkeypatch.setattr(board, "channel_abcd", lambda f, channel: board.delay_abcd(f, 50.0, delay))
    frequency = np.array([1e8, 1e9, 3e9])
    capacitance = 200e-15
    load = 2 / (1 / 50 + 2j * np.pi * frequency * capacitance)
    found = pulse.pad_transfer(frequency, None, load)
    expected = 0.5 / (1 + 2j * np.pi * frequency * 25 * capacitance) * np.exp(-2j * np.pi * frequency * delay)
    assert found == pytest.approx(expected, rel=1e-9)


def test_reflection_sum_leaves_the_main_cursor_out():
    time, measured, peak = cursor_pulse([0.5, 0.1, 0.0], main=0)
    _, ideal, _ = cursor_pulse([0.45, 0.1, 0.02], main=0)
    assert eye.reflection_sum((time, measured), (time, ideal), peak) == pytest.approx(0.02, abs=1e-9)


# ------------------------------------------------------------------------------
# Channel, tables and skew
# ------------------------------------------------------------------------------

def test_committed_channel_writes_back_the_same_netlist():
    assert board.netlist(pulse.committed_channel()) == pulse.NETLIST.read_text()
    with pytest.raises(MeasurementError):
        pulse.committed_channel(CASES / "model_ac_good.txt")


def test_full_table_from_every_fourth_code():
    codes = np.arange(64)
    truth = np.mod(codes * CODE_STEP + 300e-12 + 8e-12 * np.sin(2 * np.pi * codes / 16), CLOCK_PERIOD)
    measured = list(range(0, 64, 4))
    rebuilt = blocks.full_table(measured, truth[measured])
    difference = np.mod(rebuilt - truth + CLOCK_PERIOD / 2, CLOCK_PERIOD) - CLOCK_PERIOD / 2
    assert np.max(np.abs(difference)) < 1.5e-12
    assert np.max(np.abs(difference[measured])) < 1e-15


def test_skew_picks_the_worst_spacing_in_either_order():
    parameters = nominal()
    assert eye.skew(parameters, 5, 21) == pytest.approx(0.0, abs=1e-16)
    for late, early in ((10e-12, -4e-12), (-4e-12, 10e-12)):
        parameters.aperture = {"d0": 0.0, "d1": late, "e0": early, "e1": 0.0}
        assert eye.skew(parameters, 5, 21) == pytest.approx(max(abs(late) + abs(early), 0), abs=1e-15)
    assert ideal_phase_table()["e1"][0] == pytest.approx(CLOCK_PERIOD / 2)


# ------------------------------------------------------------------------------
# Simulator tables
# ------------------------------------------------------------------------------

def test_read_table_good_and_garbled():
    table = blocks.read_table(CASES / "model_ac_good.txt", "frequency", ["h_re", "h_im"])
    assert table["h_im"].tolist() == [0.01, 0.02, 0.03]
    with pytest.raises(MeasurementError):
        blocks.read_table(CASES / "model_ac_garbled.txt", "frequency", ["h_re", "h_im"])
    with pytest.raises(MeasurementError):
        blocks.read_table(CASES / "model_ac_no_column.txt", "frequency", ["h_re", "h_im"])
    with pytest.raises(MeasurementError):
        blocks.read_table(CASES / "model_ac_good.txt", "v-sweep", ["h_re"])
    with pytest.raises(MeasurementError):
        blocks.read_table(CASES / "missing.txt", "frequency", ["h_re"])


# ------------------------------------------------------------------------------
# CTLE large-signal delay and gain
# ------------------------------------------------------------------------------

def two_tones(time, delay=0.0):
    shifted = time - delay
    return np.sin(2 * np.pi * 0.37e9 * shifted) + 0.5 * np.sin(2 * np.pi * 0.91e9 * shifted + 0.3)


@pytest.mark.parametrize("delay, gain", [(12e-12, 0.85), (-7.5e-12, 1.2)])
def test_delay_and_gain_fit_in_either_direction(delay, gain):
    time = np.arange(0.0, 20e-9, 5e-12)
    found_delay, found_gain, before, after = ctle.fit_delay_gain(time, gain * two_tones(time, delay), two_tones(time))
    assert found_delay == pytest.approx(delay, abs=0.05e-12)
    assert found_gain == pytest.approx(gain, rel=1e-3)
    assert after < 1e-3 * before


def test_delay_fit_swapped_waveforms_give_the_opposite_delay():
    time = np.arange(0.0, 20e-9, 5e-12)
    late = 0.9 * two_tones(time, 10e-12)
    forward = ctle.fit_delay_gain(time, late, two_tones(time))
    backward = ctle.fit_delay_gain(time, two_tones(time), late)
    assert forward[0] == pytest.approx(10e-12, abs=0.05e-12)
    assert backward[0] == pytest.approx(-10e-12, abs=0.05e-12)
    assert backward[1] == pytest.approx(1 / 0.9, rel=1e-3)


def test_delay_fit_rejects_bad_input():
    time = np.arange(0.0, 20e-9, 5e-12)
    wave = two_tones(time)
    with pytest.raises(MeasurementError):
        ctle.fit_delay_gain(time, two_tones(time, 80e-12), wave)      # beyond the search
    with pytest.raises(MeasurementError):
        ctle.fit_delay_gain(time, np.where(time > 1e-8, np.nan, wave), wave)
    with pytest.raises(MeasurementError):
        ctle.fit_delay_gain(time[:-1], wave, wave)
    with pytest.raises(MeasurementError):
        ctle.fit_delay_gain(time, wave, np.zeros_like(wave))
    with pytest.raises(MeasurementError):
        ctle.fit_delay_gain(np.concatenate([time[:100], time[101:]]), wave[1:], wave[1:])


def test_waveform_from_rest_has_no_held_level():
    time = np.arange(0.0, 6 * UI, STEP)
    values = np.interp(time, [2 * UI, 3 * UI, 4 * UI], [0.0, 0.4, 0.0], left=0.0, right=0.0)
    bits = [1, 0, 0, 1, 1]
    centres = 3 * UI + UI * np.arange(5)
    assert eye.rest_waveform(time, values, bits, centres) == pytest.approx([0.4, -0.4, -0.4, 0.4, 0.4])
    assert eye.rest_waveform(time, values, bits, [-20 * UI, 0.0, 2 * UI])[:3] == pytest.approx([0.0, 0.0, 0.0])


def test_large_signal_delay_and_gain_reach_the_pulse_and_curve():
    parameters = nominal()
    base_time, base_curve = parameters.pulse_time().copy(), parameters.curve()
    parameters.ctle_delay, parameters.ctle_gain = 12e-12, 0.8
    parameters.with_pulse()
    assert parameters.pulse_time()[0] - base_time[0] == pytest.approx(12e-12, abs=1e-15)
    assert parameters.curve()[1] == pytest.approx(0.8 * base_curve[1])
    for delay, gain in ((12e-12, 0.0), (12e-12, -0.8), (12e-12, np.nan), (150e-12, 0.8)):
        parameters.ctle_delay, parameters.ctle_gain = delay, gain
        with pytest.raises(MeasurementError):
            parameters.check()
