# ------------------------------------------------------------------------------
# test_lane.py  Known answers for the lane run's measurements
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from bonedge import decks, lane, prbs
from bonedge.measure import MeasurementError

UI = decks.UI
VDD = 1.8
STEP = 5e-12

NO_APERTURE = {slicer: 0.0 for slicer in decks.SLICER_CLOCKS}


class Setup:
    vdd = VDD
    aperture = NO_APERTURE


# ------------------------------------------------------------------------------
# Synthetic lane runs
# ------------------------------------------------------------------------------

def square(time, first_rise, period, edge=20e-12):
    """CMOS clock rising at first_rise + k * period, high for half a period."""
    phase = np.mod(time - first_rise + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rising - falling)


def toggling(time, changes, edge=20e-12):
    """CMOS level that toggles at each of the changes, with edges centred on them."""
    changes = np.sort(changes)
    levels = np.arange(changes.size + 1) % 2
    points = np.stack((changes - edge / 2, changes + edge / 2), axis=1).reshape(-1)
    values = np.stack((levels[:-1], levels[1:]), axis=1).reshape(-1)
    return VDD * np.interp(time, points, values)


def synthetic_run(start, delay_bits=3, d0_phase=0.5 * UI, d1_phase=1.5 * UI, word_lag=20, flips=(),
                  edge_flips=(), votes="early", current=-10e-3, latch_skew=None):
    """One run's waveforms: the slicer input delay_bits behind the far end, words
    word_lag bits behind it, the bench clocks and every demux latch.

    Every demux enable rises at 0.25 ns and falls at 0.75 ns into each
    nanosecond, and every latch input changes at 0.55 ns, so latches that
    close on a fall have 200 ps of setup and those that close on a rise 300 ps
    of hold. latch_skew = (node, shift) moves one input's changes.
    """
    bits = lane.run_bits(start)
    time = np.arange(0.0, len(bits) * UI, STEP)

    # Slicer input and the data slicers' clock pins
    slot = np.floor(time / UI).astype(int) - delay_bits
    within = time / UI - np.floor(time / UI)
    level = np.where(bits[np.clip(slot, 0, None)] == 1, 0.3, -0.3)
    previous = np.where(bits[np.clip(slot - 1, 0, None)] == 1, 0.3, -0.3)
    diff = previous + (level - previous) * np.clip(within / 0.2, 0, 1)
    wave = {"time": time, "v(xlane.din_p)": 1.2 + diff / 2, "v(xlane.din_n)": 1.2 - diff / 2,
            "i(vdd)": np.full_like(time, current)}
    for slicer, phase in (("d0", d0_phase), ("d1", d1_phase), ("e0", d0_phase + UI / 2), ("e1", d1_phase + UI / 2)):
        wave[f"v(xlane.{decks.SLICER_CLOCKS[slicer]})"] = square(time, phase, 2 * UI)

    # Words change mid-way between word clock edges, so each edge reads one whole word.
    word_clock_first = 10.5 * UI
    wave["v(clk_250)"] = square(time, word_clock_first, 8 * UI)
    wave["v(clk_ref)"] = square(time, 0.0, 8e-9)
    edges = word_clock_first + 8 * UI * np.arange(len(bits) // 8)
    received = bits.copy()
    received[list(flips)] ^= 1
    between = np.where(bits[:-1] == bits[1:], bits[:-1], bits[:-1] if votes == "early" else bits[1:])
    between = np.append(between, bits[-1])
    between[list(edge_flips)] ^= 1
    for kind, stream in (("data", received), ("edge", between)):
        for k in range(8):
            values = np.zeros_like(time)
            for edge in edges:
                source = int(edge / UI) - word_lag + k
                if 0 <= source < len(bits):
                    values[(time >= edge - 4 * UI) & (time < edge + 4 * UI)] = VDD * stream[source]
            wave[f"v({kind}{k})"] = values

    # Bench clocks: 0.4 V peak behind 50 ohm and 0.2 V at the pin take 0.4 mW a pin.
    for index, (source, pin) in enumerate(lane.CLOCK_PINS):
        swing = np.sin(2 * np.pi * (time / 1e-9 - index / 4))
        wave[f"v({source})"] = 1.3 + 0.4 * swing
        wave[f"v({pin})"] = 1.3 + 0.2 * swing

    # Demux latches
    cycles = np.arange(len(bits) // 2) * 1e-9
    for node in lane.DEMUX_NODES:
        wave[node] = square(time, 0.25e-9, 1e-9)
    for data, _, _ in lane.demux_latches():
        shift = latch_skew[1] if latch_skew and latch_skew[0] == data else 0.0
        wave[data] = toggling(time, cycles + 0.55e-9 + shift)
    return lane.LaneRun(start, bits, wave)


def synthetic_runs(**options):
    per_run = {key: options.pop(key) for key in ("flips", "edge_flips", "word_lag") if isinstance(options.get(key), list)}
    runs = []
    for number, start in enumerate(lane.RUN_STARTS):
        own = {key: value[number] for key, value in per_run.items()}
        runs.append(synthetic_run(start, **options, **own))
    return runs


def compared_stream(delay=3):
    first, stop = lane.compared_window(delay)
    return [start + np.arange(first, stop) for start in lane.RUN_STARTS]


# ------------------------------------------------------------------------------
# Whole-lane figures
# ------------------------------------------------------------------------------

def test_clean_lane():
    figures, _, notes = lane.lane_figures(Setup, synthetic_runs())
    assert figures["bit_errors"] == 0
    assert figures["bit_latency"] == 20
    assert figures["bits_compared"] == 2 * lane.COMPARED_BITS
    assert figures["front_end_delay_bits"] == 3
    assert figures["slicer_input_decision_errors"] == 0
    assert figures["eye_height_mv"] == pytest.approx(600, abs=2)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert figures["energy_vdd_pj_per_bit"] == pytest.approx(VDD * 10e-3 / 2e9 * 1e12, rel=1e-3)
    assert figures["energy_clock_pj_per_bit"] == pytest.approx(4 * 0.4e-3 / 2e9 * 1e12, rel=2e-3)
    assert figures["energy_pj_per_bit"] == pytest.approx(figures["energy_vdd_pj_per_bit"] + figures["energy_clock_pj_per_bit"])
    assert figures["demux_setup_margin_ps"] == pytest.approx(200, abs=1)
    assert figures["demux_hold_margin_ps"] == pytest.approx(300, abs=1)
    assert figures["edge_errors"] == 0


def test_planted_errors_in_either_run_are_counted():
    # Received bit 60 of a run is sent bit 40, inside the compared window.
    figures, _, _ = lane.lane_figures(Setup, synthetic_runs(flips=[[60, 61], [150]]))
    assert figures["bit_errors"] == 3
    assert figures["bit_latency"] == 20


def test_a_latency_slip_in_one_run_is_not_hidden():
    figures, _, _ = lane.lane_figures(Setup, synthetic_runs(word_lag=[20, 21]))
    assert figures["bit_errors"] > 30


@pytest.mark.parametrize("late", ["d0", "d1"])
def test_worst_slicer_eye_in_either_order(late):
    # The late slicer samples 80 ps into a 100 ps edge, where a transition has reached only 0.18 V.
    phases = {"d0": 0.5 * UI, "d1": 1.5 * UI}
    phases[late] = (0.0 if late == "d0" else 1.0) * UI + 80e-12
    figures, _, _ = lane.lane_figures(Setup, synthetic_runs(d0_phase=phases["d0"], d1_phase=phases["d1"]))
    assert figures["eye_height_mv"] == pytest.approx(360, abs=3)
    assert figures[f"eye_height_{late}_mv"] == pytest.approx(360, abs=3)
    other = "d1" if late == "d0" else "d0"
    assert figures[f"eye_height_{other}_mv"] == pytest.approx(600, abs=2)


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

def test_second_run_continues_the_stream():
    stream = prbs.prbs7(lane.RUN_STARTS[-1] + lane.RUN_BITS)
    for start in lane.RUN_STARTS:
        assert np.array_equal(lane.run_bits(start), stream[start:start + lane.RUN_BITS])
        assert start % 8 == 0
    assert not np.array_equal(lane.run_bits(lane.RUN_STARTS[1])[:127], lane.run_bits(0)[:127])


def test_compared_bits_are_distinct_and_contiguous():
    first, second = compared_stream()
    assert first[-1] + 1 == second[0]
    assert len(np.union1d(first, second)) == 2 * lane.COMPARED_BITS >= 254


def test_runs_that_repeat_bits_fail(monkeypatch):
    monkeypatch.setattr(lane, "RUN_STARTS", (0, 0))
    with pytest.raises(MeasurementError, match="twice"):
        lane.lane_figures(Setup, synthetic_runs())


def test_run_off_a_word_boundary_fails():
    with pytest.raises(lane.LaneError):
        lane.run_bits(127)


# ------------------------------------------------------------------------------
# Edge words and votes
# ------------------------------------------------------------------------------

def steady_positions(run, delay=3):
    first, stop = lane.compared_window(delay)
    sent = np.arange(first, stop)
    return sent[run.bits[sent] == run.bits[sent + 1]], sent[run.bits[sent] != run.bits[sent + 1]]


def test_edge_words_count_a_planted_wrong_edge():
    runs = synthetic_runs()
    steady, moving = steady_positions(runs[1])
    checked = sum(len(steady_positions(run)[0]) for run in runs)

    # One wrong edge between equal bits and one on a transition, which only moves a vote.
    figures, _, _ = lane.lane_figures(Setup, synthetic_runs(edge_flips=[[], [steady[5], moving[5]]]))
    assert figures["edge_bits_checked"] == checked
    assert figures["edge_errors"] == 1
    assert figures["votes_late"] == 1


def test_votes_early_and_late_swap():
    transitions = sum(len(steady_positions(run)[1]) for run in synthetic_runs())
    early, _, _ = lane.lane_figures(Setup, synthetic_runs(votes="early"))
    late, _, _ = lane.lane_figures(Setup, synthetic_runs(votes="late"))
    assert (early["votes_early"], early["votes_late"]) == (transitions, 0)
    assert (late["votes_early"], late["votes_late"]) == (0, transitions)
    assert early["vote_imbalance"] == -1.0
    assert late["vote_imbalance"] == 1.0
    assert late["edge_errors"] == early["edge_errors"] == 0


# ------------------------------------------------------------------------------
# Demux margins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift, setup, hold", [(80e-12, 120, 300), (-80e-12, 200, 220)])
def test_demux_margins_find_a_skewed_latch(shift, setup, hold):
    # D0 into the staircase closes on a fall at 0.75 ns, so changes 80 ps later
    # cut its setup to 120 ps. q1_capture of the E1 demux closes on a rise at
    # 0.25 ns, so changes 80 ps earlier cut its hold to 220 ps.
    node = "v(xlane.d0)" if shift > 0 else "v(xlane.xdemux.xdemux_e1.q1_capture)"
    figures, _, notes = lane.lane_figures(Setup, synthetic_runs(latch_skew=(node, shift)))
    assert figures["demux_setup_margin_ps"] == pytest.approx(setup, abs=1)
    assert figures["demux_hold_margin_ps"] == pytest.approx(hold, abs=1)
    named = "least demux setup at xlane.d0" if shift > 0 else "least hold at xlane.xdemux.xdemux_e1.q1_capture"
    assert any(named in note for note in notes)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def model_of(runs, scale, shift=0.0):
    models = []
    for run in runs:
        diff = run.wave["v(xlane.din_p)"] - run.wave["v(xlane.din_n)"]
        models.append(scale * np.interp(run.wave["time"] - shift, run.wave["time"], diff))
    return models


def test_model_equal_to_the_transistors_agrees():
    runs = synthetic_runs()
    figures, _, _ = lane.lane_figures(Setup, runs, model_of(runs, 1.0), {"d0": 0.5 * UI, "d1": 1.5 * UI})
    assert figures["eye_height_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["model_eye_height_mv"] == pytest.approx(figures["eye_height_mv"], rel=1e-9)
    assert figures["model_rms_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["model_phase_error_ps"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("scale, error", [(0.8, 20.0), (1.25, 25.0), (0.5, 50.0)])
def test_model_height_and_rms_error_either_way(scale, error):
    # Every sample sits at +-0.3 V, so the rms difference is |1 - scale| of 300 mV.
    runs = synthetic_runs()
    figures, _, _ = lane.lane_figures(Setup, runs, model_of(runs, scale))
    assert figures["eye_height_error_pct"] == pytest.approx(error, abs=0.05)
    assert figures["model_rms_error_mv"] == pytest.approx(abs(1 - scale) * 300, rel=1e-3)


def test_model_a_bit_late_is_an_error():
    # The same waveform one bit late closes the model's eye at the lane's instants.
    runs = synthetic_runs()
    figures, _, _ = lane.lane_figures(Setup, runs, model_of(runs, 1.0, UI))
    assert figures["model_eye_height_mv"] < 0
    assert figures["eye_height_error_pct"] > 100
    assert figures["model_rms_error_mv"] > 300


@pytest.mark.parametrize("d0_shift, d1_shift, worst", [(12e-12, -20e-12, 20.0), (-30e-12, 5e-12, 30.0)])
def test_model_phase_error_takes_the_worst_slicer(d0_shift, d1_shift, worst):
    runs = synthetic_runs()
    predicted = {"d0": 0.5 * UI + d0_shift, "d1": 1.5 * UI + d1_shift}
    figures, _, _ = lane.lane_figures(Setup, runs, predicted=predicted)
    assert figures["model_phase_error_ps"] == pytest.approx(worst, abs=0.05)
    assert figures["model_phase_error_d0_ps"] == pytest.approx(-d0_shift * 1e12, abs=0.05)
    assert figures["model_phase_error_d1_ps"] == pytest.approx(-d1_shift * 1e12, abs=0.05)


def test_model_from_rest_before_the_first_bit():
    # A pulse of 1 over its own bit and 0.5 over the next, with a curve that passes
    # the linear sum unchanged. Bit 0 sees nothing before it, and bit 1 sees half of bit 0.
    pulse_time = np.arange(-UI, 4 * UI, 1e-12)
    pulse = np.where((pulse_time >= 0) & (pulse_time < UI), 1.0, np.where((pulse_time >= UI) & (pulse_time < 2 * UI), 0.5, 0.0))
    parameters = SimpleNamespace(pulse=pulse, pulse_time=lambda: pulse_time,
                                 curve=lambda: (np.array([-4.0, 4.0]), np.array([-4.0, 4.0])))
    bits = np.array([1, 0, 0, 1, 1], dtype=np.uint8)
    found = lane.model_slicer_input(parameters, bits, (np.arange(5) + 0.5) * UI)
    assert found == pytest.approx([1.0, -0.5, -1.5, 0.5, 1.5], abs=1e-9)


def test_model_without_the_transistor_time_axis_fails():
    runs = synthetic_runs()
    models = model_of(runs, 1.0)
    models[1] = models[1][:-10]
    with pytest.raises(MeasurementError):
        lane.lane_figures(Setup, runs, models)


# ------------------------------------------------------------------------------
# Garbled runs
# ------------------------------------------------------------------------------

def test_stopped_word_clock_fails():
    runs = synthetic_runs()
    runs[1].wave["v(clk_250)"] = np.zeros_like(runs[1].wave["time"])
    with pytest.raises(lane.LaneError):
        lane.lane_figures(Setup, runs)


def test_sampler_clock_at_full_rate_fails():
    runs = synthetic_runs()
    runs[0].wave[f"v(xlane.{decks.SLICER_CLOCKS['d0']})"] = square(runs[0].wave["time"], 0.5 * UI, UI)
    with pytest.raises(lane.LaneError):
        lane.lane_figures(Setup, runs)


def test_missing_probe_fails():
    runs = synthetic_runs()
    del runs[1].wave["v(ck_q_ns)"]
    with pytest.raises(lane.LaneError, match="ck_q_ns"):
        lane.lane_figures(Setup, runs)


def test_non_finite_supply_current_fails():
    runs = synthetic_runs()
    runs[0].wave["i(vdd)"][500] = np.nan
    with pytest.raises(MeasurementError):
        lane.lane_figures(Setup, runs)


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


def write_run(path, run):
    names = ["time", *lane.LANE_PROBES]
    table = np.column_stack([run.wave[name] for name in names])
    np.savetxt(path, table, fmt="%.14e", header=" ".join(names), comments="")


def test_replot_reads_both_runs_back(tmp_path, capsys):
    folder = tmp_path / "lane"
    folder.mkdir()
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "command.log").write_text("".join(f"aperture_{slicer}_ps = 0.0\n" for slicer in decks.SLICER_CLOCKS))
    for number, run in enumerate(synthetic_runs(flips=[[], [70]]), 1):
        write_run(folder / f"lane{number}.txt", run)
    assert lane.replot(folder, None) == 0
    printed = capsys.readouterr().out
    assert "bit_errors = 1\n" in printed
    assert "bits_compared = 256\n" in printed

    (folder / "lane2.txt").unlink()
    with pytest.raises(MeasurementError, match="lane2.txt"):
        lane.replot(folder, None)


def test_replot_fails_without_an_aperture(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("aperture_d0_ps = 38.5\naperture_d1_ps = 38.1\naperture_e0_ps = 38.8\n")
    with pytest.raises(lane.LaneError, match="e1"):
        lane.logged_apertures(log)
    with pytest.raises(lane.LaneError, match="missing"):
        lane.logged_apertures(tmp_path / "absent.log")
