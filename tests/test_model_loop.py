# ------------------------------------------------------------------------------
# test_model_loop.py  Known answers of the loop model and front end
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest

from bonedge import interpolator
from bonedge.measure import MeasurementError
from bonedge.model import loop, parameters


@pytest.fixture(scope="module")
def nominal():
    return parameters.nominal()


# ------------------------------------------------------------------------------
# ee_vote
# ------------------------------------------------------------------------------

def alternating(edge_follows_old):
    data = [k % 2 for k in range(16)]
    # e[k] lies between d[k] and d[k+1]; the word before ended in d = 1
    edge = [data[k] if edge_follows_old else 1 - data[k] for k in range(16)]
    return data, edge


def test_vote_edge_equal_to_old_bit_is_early():
    data, edge = alternating(edge_follows_old=True)
    assert loop.ee_vote(data, edge, previous_data=1, previous_edge=1) == (16, 0, 0)


def test_vote_edge_equal_to_new_bit_is_late():
    data, edge = alternating(edge_follows_old=False)
    assert loop.ee_vote(data, edge, previous_data=1, previous_edge=0) == (0, 16, 0)


def test_vote_uses_previous_word_across_the_boundary():
    data = [1] * 16
    # Only k = 0 has a transition, from the previous d[15] = 0 seen by e[15] = 0
    assert loop.ee_vote(data, [1] * 16, previous_data=0, previous_edge=0) == (1, 0, 0)
    assert loop.ee_vote(data, [1] * 16, previous_data=0, previous_edge=1) == (0, 1, 0)
    # No transition at all: the 15 edge samples of this word that lie between
    # two ones are zeros, and so mismatches
    assert loop.ee_vote(data, [0] * 16, previous_data=1, previous_edge=1) == (0, 0, 15)


def test_mismatch_is_an_edge_unlike_the_equal_pair_around_it():
    data = [1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1]
    edge = list(data)
    edge[1] = 0          # between two ones: mismatch
    edge[5] = 1          # between two zeros: mismatch
    edge[3] = 0          # at the 1 to 0 transition, equal to the new bit: late, not a mismatch
    edge[15] = 0         # after the last bit, voted in the next word
    assert loop.ee_vote(data, edge, previous_data=1, previous_edge=1) == (1, 1, 2)
    assert loop.ee_vote(data, edge, previous_data=1, previous_edge=0) == (1, 1, 3)
    assert loop.ee_vote(data, data, previous_data=1, previous_edge=1) == (2, 0, 0)


# ------------------------------------------------------------------------------
# cdr_filter
# ------------------------------------------------------------------------------

def test_filter_track_step_known_value():
    # The phase takes the integral from before each update
    cdr = loop.CdrFilter()
    cdr.update(early=6, late=1, acquire=False)
    assert (cdr.integral, cdr.phase) == (16, 512)
    cdr.update(early=0, late=5, acquire=False)
    assert (cdr.integral, cdr.phase) == (0, 512 - 512 + 16)
    cdr.update(early=0, late=5, acquire=False)
    assert (cdr.integral, cdr.phase) == (-16, (1 << 18) + 16 - 512)


def test_filter_step_under_a_whole_code_needs_the_vote_margin():
    for early, late in ((4, 1), (1, 4), (3, 0)):
        cdr = loop.CdrFilter(integral=20, phase=1000)
        cdr.update(early=early, late=late, acquire=False)
        assert (cdr.integral, cdr.phase) == (20, 1020)
        cdr = loop.CdrFilter(integral=20, phase=1000)
        cdr.update(early=early, late=late, acquire=True, gear=1)
        assert (cdr.integral, cdr.phase) == (20, 1020)
    cdr = loop.CdrFilter(integral=20, phase=1000)
    cdr.update(early=4, late=0, acquire=True, gear=1)
    assert cdr.phase == 1000 + 2048 + 20
    # Four votes step the phase, five the integral as well
    cdr = loop.CdrFilter(integral=20, phase=1000)
    cdr.update(early=0, late=4, acquire=False)
    assert (cdr.integral, cdr.phase) == (20, 1000 - 512 + 20)
    cdr = loop.CdrFilter(integral=20, phase=1000)
    cdr.update(early=5, late=0, acquire=False)
    assert (cdr.integral, cdr.phase) == (20 + 16, 1000 + 512 + 20)
    # The whole-code step of the coarse gear takes a single vote
    cdr = loop.CdrFilter(phase=1000)
    cdr.update(early=2, late=1, acquire=True, gear=0)
    assert cdr.phase == 1000 + 4095


def test_filter_acquire_holds_the_integral_and_each_gear_halves_the_step():
    for gear, step in ((0, 4095), (1, 2048 + 100), (2, 1024 + 100)):
        cdr = loop.CdrFilter(integral=100)
        cdr.update(early=9, late=0, acquire=True, gear=gear)
        assert (cdr.integral, cdr.phase) == (100, step)
    cdr = loop.CdrFilter(integral=100, phase=5000)
    cdr.update(early=0, late=9, acquire=True, gear=2)
    assert (cdr.integral, cdr.phase) == (100, 5000 - 1024 + 100)


def test_filter_tie_holds_the_proportional_path():
    cdr = loop.CdrFilter(integral=100, phase=5000)
    cdr.update(early=4, late=4, acquire=False)
    assert (cdr.integral, cdr.phase) == (100, 5100)


def test_filter_one_step_limit_and_integral_clamp():
    cdr = loop.CdrFilter(kp_track_shift=0, ki_shift=7)
    codes = [cdr.code]
    for _ in range(300):
        cdr.update(early=9, late=0, acquire=False)
        codes.append(cdr.code)
    steps = np.mod(np.diff(codes), 64)
    assert set(steps.tolist()) <= {0, 1}
    assert cdr.integral == 2047
    before = cdr.phase
    cdr.update(early=9, late=0, acquire=False)
    assert (cdr.phase - before) % (1 << 18) == 4095


def test_filter_late_votes_lower_the_code_and_wrap():
    cdr = loop.CdrFilter()
    cdr.update(early=0, late=2, acquire=True)
    assert cdr.code == 63


# ------------------------------------------------------------------------------
# Anti-lock hop
# ------------------------------------------------------------------------------

def test_hop_moves_exactly_half_a_ui_up():
    for start in (5, 40, 50):
        cdr = loop.CdrFilter(hop_threshold=3, phase=(start << 12) + 7)
        cdr.update(early=9, late=0, acquire=True, mismatches=3)
        # The vote of that update is dropped, so the step is 16 codes exactly
        assert cdr.hopped and cdr.phase == (((start + 16) % 64) << 12) + 7
    cdr = loop.CdrFilter(hop_threshold=3, integral=-300, phase=20 << 12)
    cdr.update(early=0, late=9, acquire=True, mismatches=5)
    assert cdr.phase == (36 << 12) - 300 and cdr.integral == -300


def test_hop_counts_mismatches_within_one_window():
    cdr = loop.CdrFilter(hop_threshold=3)
    for _ in range(2):
        cdr.update(early=0, late=0, acquire=True, mismatches=1)
    assert not cdr.hopped and cdr.code == 0
    cdr.update(early=0, late=0, acquire=True, mismatches=1)
    assert cdr.hopped and cdr.code == 16

    # Two mismatches, then a quiet rest of the window: the count starts again
    cdr = loop.CdrFilter(hop_threshold=3)
    cdr.update(early=0, late=0, acquire=True, mismatches=2)
    for _ in range(loop.HOP_WINDOW - 1):
        cdr.update(early=0, late=0, acquire=True)
    cdr.update(early=0, late=0, acquire=True, mismatches=2)
    assert not cdr.hopped and cdr.code == 0
    cdr.update(early=0, late=0, acquire=True, mismatches=1)
    assert cdr.hopped and cdr.code == 16


def test_hop_holds_the_vote_and_a_second_hop_through_the_walk():
    cdr = loop.CdrFilter(hop_threshold=3)
    cdr.update(early=0, late=0, acquire=True, mismatches=16)
    after_hop = cdr.phase
    for _ in range(loop.HOP_HOLD):
        cdr.update(early=9, late=0, acquire=True, mismatches=16)
        assert not cdr.hopped and cdr.phase == after_hop
    cdr.update(early=9, late=0, acquire=True)
    assert cdr.phase == after_hop + 4095
    cdr.update(early=0, late=0, acquire=True, mismatches=3)
    assert cdr.hopped and cdr.code == (after_hop >> 12) + 16


def test_no_hop_while_the_window_votes_pull_one_way():
    for early, late in ((5, 0), (0, 5)):
        for pulls, hops in ((loop.HOP_NET_LIMIT + 1, False), (loop.HOP_NET_LIMIT, True)):
            cdr = loop.CdrFilter(hop_threshold=3)
            for _ in range(pulls):
                cdr.update(early=early, late=late, acquire=True)
            before = cdr.code
            cdr.update(early=0, late=0, acquire=True, mismatches=3)
            assert cdr.hopped == hops
            assert cdr.code == ((before + 16) % 64 if hops else before)


def test_no_hop_in_track_or_with_threshold_zero():
    for acquire, threshold in ((False, 3), (True, 0)):
        cdr = loop.CdrFilter(hop_threshold=threshold)
        for _ in range(20):
            cdr.update(early=0, late=0, acquire=acquire, mismatches=16)
        assert not cdr.hopped and cdr.code == 0


def test_bench_reference_hops_with_the_model():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).parent / "logic"))
    import reference

    generator = np.random.default_rng(5)
    cdr = loop.CdrFilter(hop_threshold=3)
    phase, integral, window, hold = 0, 0, (0, 0, 0), 0
    hops = 0
    for step in range(400):
        early, late, mismatches = (int(value) for value in generator.integers(0, [8, 8, 3]))
        acquire = step % 100 < 60
        cdr.update(early, late, acquire, gear=0, mismatches=mismatches)
        vote_held = hold != 0
        hop, window, hold = reference.detector_step(window, hold, early, late, mismatches, acquire, 3)
        phase, integral = reference.filter_step(phase, integral, early, late, 0 if acquire else 3, 8,
                                                hold=acquire, hop=hop, vote_held=vote_held)
        hops += hop
        assert (cdr.phase, cdr.integral, cdr.hopped, cdr.hold) == (phase, integral, hop, hold)
    assert hops >= 3


def test_override_clears_the_detector():
    cdr = loop.CdrFilter(hop_threshold=3)
    cdr.update(early=0, late=0, acquire=True, mismatches=2)
    cdr.load(10)
    cdr.update(early=0, late=0, acquire=True, mismatches=2)
    assert not cdr.hopped and cdr.code == 10


# ------------------------------------------------------------------------------
# pi_code
# ------------------------------------------------------------------------------

def changed(before, after):
    return [k for k in range(18) if before[k] != after[k]]


def test_boundary_step_up_takes_two_updates_therm_first():
    slice_ = loop.PiSlice(15)
    first = list(slice_.lines)
    slice_.step(16)
    assert changed(first, slice_.lines) == [15] and slice_.applied == 15
    second = list(slice_.lines)
    slice_.step(16)
    assert changed(second, slice_.lines) == [16] and slice_.applied == 16
    assert tuple(slice_.lines) == loop.flat_lines(16)


def test_boundary_step_down_changes_the_empty_sign_first():
    slice_ = loop.PiSlice(16)
    first = list(slice_.lines)
    slice_.step(15)
    assert changed(first, slice_.lines) == [16]
    assert sum(slice_.lines[:16]) == 16          # the I pair carried no unit
    slice_.step(15)
    assert tuple(slice_.lines) == loop.flat_lines(15) and slice_.applied == 15


def test_one_line_per_update_round_the_circle_both_ways():
    for target, start in ((63, 0), (1, 0)):
        slice_ = loop.PiSlice(start)
        for _ in range(200):
            before = list(slice_.lines)
            slice_.step((slice_.applied + (1 if target == 1 else -1)) % 64)
            moved = changed(before, slice_.lines)
            assert len(moved) == 1
            if moved[0] >= 16:
                pair_units = 16 - sum(before[:16]) if moved[0] == 16 else sum(before[:16])
                assert pair_units == 0


def test_tie_goes_up():
    slice_ = loop.PiSlice(0)
    slice_.step(32)
    assert slice_.applied == 1


def test_boundary_half_step_decodes_to_the_boundary_code():
    therm, sign = interpolator.lines(15)
    therm = [1] * 16
    assert loop.decode(therm, sign) == 16
    assert loop.decode(*interpolator.lines(37)) == 37


# ------------------------------------------------------------------------------
# Front end and loop
# ------------------------------------------------------------------------------

def test_front_end_latency(nominal):
    front = loop.FrontEnd(parameters=nominal, latency_words=2)
    lines = [interpolator.lines(code) for code in (0, 8, 24, 24, 24)]
    for code in lines:
        front.word(code, code)
    steps = [front.instants[k][0] - front.instants[k - 1][0] - 8e-9 for k in range(1, 5)]
    # Code 8, given at call 1, samples word 3, and code 24 word 4
    assert steps[:2] == pytest.approx([0.0, 0.0], abs=1e-15)
    assert steps[2] == pytest.approx(8 * parameters.CODE_STEP, rel=1e-6)
    assert steps[3] == pytest.approx(16 * parameters.CODE_STEP, rel=1e-6)


def test_front_end_rejects_garbled_settings(nominal):
    with pytest.raises(MeasurementError):
        loop.FrontEnd(pattern="prbs9", parameters=nominal)
    with pytest.raises(MeasurementError):
        loop.FrontEnd(latency_words=-1, parameters=nominal)
    front = loop.FrontEnd(parameters=nominal)
    with pytest.raises(MeasurementError):
        front.word(([0] * 15, [0, 0]), interpolator.lines(16))


def locked_trend(nominal, ppm):
    front = loop.FrontEnd(ppm=ppm, parameters=nominal)
    model = loop.Loop(front)
    loop.bring_up(model, 1500)
    codes = np.unwrap(model.codes(200) * 2 * np.pi / 64) * 64 / (2 * np.pi)
    return codes[-1] - codes[0], model.errors(200), len(codes)


def test_300_ppm_moves_the_code_the_right_way(nominal):
    fall, errors_fast, words = locked_trend(nominal, +300)
    rise, errors_slow, _ = locked_trend(nominal, -300)
    expected = 300e-6 * words * 8e-9 / parameters.CODE_STEP
    assert fall == pytest.approx(-expected, abs=4)
    assert rise == pytest.approx(+expected, abs=4)
    assert errors_fast == 0 and errors_slow == 0


def test_swapped_votes_fail_to_lock(nominal, monkeypatch):
    original = loop.ee_vote
    monkeypatch.setattr(loop, "ee_vote", lambda *words: (original(*words)[1], original(*words)[0], 0))
    front = loop.FrontEnd(parameters=nominal)
    model = loop.Loop(front)
    loop.bring_up(model, 600)
    assert model.errors(300) > 100


def test_wake_sequence_holds_then_steps_the_gears(nominal):
    model = loop.Loop(loop.FrontEnd(parameters=nominal))
    first, before = loop.wake(model, 10)
    records = model.records[first:]
    assert before == 16
    frozen = [record.freeze for record in records]
    assert frozen == [True] * 6 + [False] * (len(records) - 6)
    frozen_words = loop.FROZEN_WORDS
    gears = [record.gear for record in records[frozen_words:frozen_words + loop.ACQUIRE_WORDS] if record.acquire]
    assert gears == [gear for gear, words in enumerate(loop.ACQUIRE_GEARS) for _ in range(words)]
    assert len(gears) == 48
    assert not any(record.acquire for record in records[frozen_words + loop.ACQUIRE_WORDS:])


# ------------------------------------------------------------------------------
# Relock count
# ------------------------------------------------------------------------------

def test_relock_is_the_later_of_band_and_last_error():
    band = (-1.0, 3.0)
    late_excursion = loop.relock_count([9, 0, 0, -1.5, 0, 0, 0], [4, 1, 0, 0, 0, 0, 0], band, 16)
    assert (late_excursion.word_clocks, late_excursion.settle_word_clocks,
            late_excursion.error_word_clocks) == (21, 21, 19)
    late_error = loop.relock_count([9, 0, 0, 2.5, 0, 0, 0], [4, 0, 0, 0, 0, 2, 0], band, 16)
    assert (late_error.word_clocks, late_error.settle_word_clocks, late_error.error_word_clocks) == (23, 18, 23)
    assert late_error.errors_after == 2


def test_relock_band_edges_are_not_swapped():
    band = (-1.0, 3.0)
    assert loop.relock_count([0, 2.9, 0], [0, 0, 0], band, 0).settle_word_clocks == 1
    assert loop.relock_count([0, -2.9, 0], [0, 0, 0], band, 0).settle_word_clocks == 3
    assert loop.relock_count([0, 3.1, 0], [0, 0, 0], band, 0).settle_word_clocks == 3


def test_relock_rejects_garbled_records():
    for error, errors, band in (([0, 1], [0], (-1, 1)), ([], [], (-1, 1)), ([0, np.nan], [0, 0], (-1, 1)),
                                ([0, 1], [0, 0], (1, -1)), ([0, 1], [0, -1], (-1, 1))):
        with pytest.raises(MeasurementError):
            loop.relock_count(error, errors, band, 16)


def test_code_error_repeats_every_ui_and_centre_wraps():
    assert loop.eye_error([17.0, 33.5, -15.0, 40.0], 0.0).tolist() == pytest.approx([-15.0, 1.5, -15.0, 8.0])
    assert loop.eye_error(10.0, 4.0) == pytest.approx(6.0)
    assert np.mod(loop.eye_centre([31.5, 0.5, 63.5, 32.5]), 32) in (pytest.approx(0.0), pytest.approx(32.0))
    assert loop.eye_centre([5.0, 7.0]) == pytest.approx(6.0)


def test_far_end_drift_per_word(nominal):
    fast = loop.FrontEnd(ppm=+300, parameters=nominal)
    slow = loop.FrontEnd(ppm=-150, parameters=nominal)
    assert loop.drift_codes(fast, 8) == pytest.approx(0.1536)
    assert loop.drift_codes(slow, 8000) == pytest.approx(-76.8)


def test_bench_names_the_worst_relock_in_either_order(monkeypatch, capsys):
    from bonedge.model import __main__ as bench

    for worst_first in (True, False):
        def case(parameters, ppm, idle, phase, reference):
            first = ppm > 0 and idle == bench.RELOCK_IDLE[0] and phase == bench.RELOCK_PHASES[0]
            last = ppm < 0 and idle == bench.RELOCK_IDLE[-1] and phase == bench.RELOCK_PHASES[-1]
            slow = first if worst_first else last
            other = last if worst_first else first
            clocks = 90 if slow else 70 if other else 50
            return loop.Relock(clocks, 0, clocks - 3, (-3.0, 3.0), clocks - 20)

        monkeypatch.setattr(bench.loop, "relock_case", case)
        runs = {ppm: loop.Tracking(0, 0, 0, 0.0, 0.0, (-2.0, 2.0)) for ppm in (+bench.PPM, -bench.PPM)}
        figures = bench.relock_figures(None, runs)
        assert figures["relock_word_clocks"] == 90 and figures["relock_settle_word_clocks"] == 87
        assert figures["relock_error_word_clocks"] == 70 and figures["relock_cases"] == 50
        named = f"{bench.PPM:+d} ppm after {bench.RELOCK_IDLE[0]}" if worst_first else \
            f"{-bench.PPM:+d} ppm after {bench.RELOCK_IDLE[-1]}"
        assert named in capsys.readouterr().out


def test_parameters_round_trip(nominal, tmp_path):
    path = tmp_path / "parameters.json"
    nominal.save(path)
    again = parameters.Parameters.load(path)
    assert again.to_json() == nominal.to_json()
    data = json.loads(path.read_text())
    del data["phase"]
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError):
        parameters.Parameters.load(path)
    path.write_text("{not json")
    with pytest.raises(MeasurementError):
        parameters.Parameters.load(path)
