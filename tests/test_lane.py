# ------------------------------------------------------------------------------
# test_lane.py  Known answers for the lane run's measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from bonedge import decks, lane, prbs

UI = decks.UI
VDD = 1.8


NO_APERTURE = {slicer: 0.0 for slicer in decks.SLICER_CLOCKS}


class Setup:
    vdd = VDD
    aperture = NO_APERTURE


# ------------------------------------------------------------------------------
# Synthetic lane waveforms
# ------------------------------------------------------------------------------

def square(time, first_rise, period, edge=20e-12):
    """CMOS clock rising at first_rise + k * period, high for half a period."""
    phase = np.mod(time - first_rise + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rising - falling)


def synthetic_wave(bits, delay_bits=3, d0_phase=0.5 * UI, d1_phase=1.5 * UI, word_lag=20, flips=(), current=-10e-3):
    step = 5e-12
    time = np.arange(0.0, len(bits) * UI, step)
    slot = np.floor(time / UI).astype(int) - delay_bits
    within = time / UI - np.floor(time / UI)
    level = np.where(bits[np.clip(slot, 0, None)] == 1, 0.3, -0.3)
    previous = np.where(bits[np.clip(slot - 1, 0, None)] == 1, 0.3, -0.3)
    ramp = np.clip(within / 0.2, 0, 1)
    diff = previous + (level - previous) * ramp

    wave = {"time": time, "v(xlane.din_p)": 1.2 + diff / 2, "v(xlane.din_n)": 1.2 - diff / 2, "i(vdd)": np.full_like(time, current)}
    wave[f"v(xlane.{decks.SLICER_CLOCKS['d0']})"] = square(time, d0_phase, 2 * UI)
    wave[f"v(xlane.{decks.SLICER_CLOCKS['d1']})"] = square(time, d1_phase, 2 * UI)

    # Words change mid-way between word clock edges, so each edge reads one whole word.
    word_clock_first = 10 * UI
    wave["v(clk_250)"] = square(time, word_clock_first, 8 * UI)
    edges = word_clock_first + 8 * UI * np.arange(len(bits) // 8)
    first_slot = int(edges[0] / UI)
    received = bits.copy()
    for index in flips:
        received[first_slot - word_lag + index] ^= 1
    for k in range(8):
        values = np.zeros_like(time)
        for j, edge in enumerate(edges):
            source = first_slot - word_lag + 8 * j + k
            if 0 <= source < len(bits):
                values[(time >= edge - 4 * UI) & (time < edge + 4 * UI)] = VDD * received[source]
        wave[f"v(data{k})"] = values
    return wave


@pytest.fixture(scope="module")
def bits():
    return prbs.prbs7(decks.LANE_BITS)


# ------------------------------------------------------------------------------
# Whole-lane figures
# ------------------------------------------------------------------------------

def test_clean_lane(bits):
    figures, _ = lane.lane_figures(Setup, bits, synthetic_wave(bits))
    assert figures["bit_errors"] == 0
    assert figures["bit_latency"] == 20
    assert figures["bits_compared"] >= 254
    assert figures["front_end_delay_bits"] == 3
    assert figures["eye_height_mv"] == pytest.approx(600, abs=2)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert figures["energy_pj_per_bit"] == pytest.approx(VDD * 10e-3 / 2e9 * 1e12, rel=1e-3)


def test_planted_errors_are_counted(bits):
    figures, _ = lane.lane_figures(Setup, bits, synthetic_wave(bits, flips=(40, 41, 150)))
    assert figures["bit_errors"] == 3
    assert figures["bit_latency"] == 20


@pytest.mark.parametrize("late", ["d0", "d1"])
def test_worst_slicer_eye_in_either_order(bits, late):
    # The late slicer samples 80 ps into a 100 ps edge, where a transition has reached only 0.18 V.
    phases = {"d0": 0.5 * UI, "d1": 1.5 * UI}
    phases[late] = (0.0 if late == "d0" else 1.0) * UI + 80e-12
    figures, _ = lane.lane_figures(Setup, bits, synthetic_wave(bits, d0_phase=phases["d0"], d1_phase=phases["d1"]))
    assert figures["eye_height_mv"] == pytest.approx(360, abs=3)
    assert figures[f"eye_height_{late}_mv"] == pytest.approx(360, abs=3)
    other = "d1" if late == "d0" else "d0"
    assert figures[f"eye_height_{other}_mv"] == pytest.approx(600, abs=2)


# ------------------------------------------------------------------------------
# Model agreement
# ------------------------------------------------------------------------------

def model_of(wave, scale):
    diff = wave["v(xlane.din_p)"] - wave["v(xlane.din_n)"]
    return scale * diff


def test_model_equal_to_the_transistors_agrees(bits):
    wave = synthetic_wave(bits)
    figures, _ = lane.lane_figures(Setup, bits, wave, model_of(wave, 1.0))
    assert figures["eye_height_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["model_eye_height_mv"] == pytest.approx(figures["eye_height_mv"], rel=1e-9)


@pytest.mark.parametrize("scale, error", [(0.8, 20.0), (1.25, 25.0), (0.5, 50.0)])
def test_model_height_error_either_way(bits, scale, error):
    wave = synthetic_wave(bits)
    figures, _ = lane.lane_figures(Setup, bits, wave, model_of(wave, scale))
    assert figures["eye_height_error_pct"] == pytest.approx(error, abs=0.05)


def test_model_a_bit_late_is_an_error(bits):
    # The same waveform one bit late closes the model's eye at the lane's instants.
    wave = synthetic_wave(bits)
    late = np.interp(wave["time"] - UI, wave["time"], wave["v(xlane.din_p)"] - wave["v(xlane.din_n)"])
    figures, _ = lane.lane_figures(Setup, bits, wave, late)
    assert figures["model_eye_height_mv"] < 0
    assert figures["eye_height_error_pct"] > 100


def test_model_without_the_transistor_time_axis_fails(bits):
    wave = synthetic_wave(bits)
    with pytest.raises(Exception):
        lane.lane_figures(Setup, bits, wave, model_of(wave, 1.0)[:-10])


def test_stopped_word_clock_fails(bits):
    wave = synthetic_wave(bits)
    wave["v(clk_250)"] = np.zeros_like(wave["time"])
    with pytest.raises(lane.LaneError):
        lane.lane_figures(Setup, bits, wave)


def test_sampler_clock_at_full_rate_fails(bits):
    wave = synthetic_wave(bits)
    wave[f"v(xlane.{decks.SLICER_CLOCKS['d0']})"] = square(wave["time"], 0.5 * UI, UI)
    with pytest.raises(lane.LaneError):
        lane.lane_figures(Setup, bits, wave)


# ------------------------------------------------------------------------------
# Latency match
# ------------------------------------------------------------------------------

def test_latency_match_counts_errors_from_the_first_bit(bits):
    received = bits[30:230].copy()
    received[[0, 1, 150]] ^= 1
    latency, errors, compared = lane.match_latency(received, bits, first_slot=47, max_latency=40)
    assert (latency, errors, compared) == (17, 3, 200)


def test_latency_match_fails_on_too_few_bits(bits):
    with pytest.raises(lane.LaneError):
        lane.match_latency(bits[:50], bits, first_slot=10, max_latency=40)


# ------------------------------------------------------------------------------
# Replot
# ------------------------------------------------------------------------------

def test_replot_reads_each_slicer_aperture(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: lane at tt\naperture_d0_ps = 38.5\naperture_d1_ps = 12.0\n"
                   "aperture_e0_ps = 40.2\naperture_e1_ps = 7.5\n")
    found = lane.logged_apertures(log)
    assert found["d0"] == pytest.approx(38.5e-12)
    assert found["d1"] == pytest.approx(12.0e-12)
    assert found["e0"] == pytest.approx(40.2e-12)
    assert found["e1"] == pytest.approx(7.5e-12)


def test_replot_fails_without_an_aperture(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("aperture_d0_ps = 38.5\naperture_d1_ps = 38.1\naperture_e0_ps = 38.8\n")
    with pytest.raises(lane.LaneError, match="e1"):
        lane.logged_apertures(log)
    with pytest.raises(lane.LaneError, match="missing"):
        lane.logged_apertures(tmp_path / "absent.log")
