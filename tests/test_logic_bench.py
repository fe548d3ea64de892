# ------------------------------------------------------------------------------
# test_logic_bench.py  Known-answer tests of the logic bench's measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

from bonedge import logic, prbs

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).parent / "logic"))

import bench       # noqa: E402
import reference   # noqa: E402


# ------------------------------------------------------------------------------
# Results of the simulations
# ------------------------------------------------------------------------------

def test_reset_count_read_from_the_log():
    assert logic.reset_unknowns((CASES / "logic_reset.log").read_text()) == 2


@pytest.mark.parametrize("text", [
    (CASES / "logic_reset_garbled.log").read_text(),
    "unknown output bits in reset = 0\n",
    "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
    "",
])
def test_reset_count_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(text)


def test_cases_in_order_and_a_case_without_result_fails():
    records = logic.read_cases(CASES / "logic_results.xml", CASES / "logic_results")
    assert [record["case"] for record in records] == ["bring_up", "track_plus_300ppm",
                                                      "case_03_track_minus_300ppm"]
    assert not records[2]["finished"] and records[2]["failed"] == 1

    failures, cases_run, figures = logic.summarise(records)
    assert failures == 2
    assert cases_run == 2
    assert figures == {"locked_code": 55, "words_to_lock": 9, "trim_code": 14, "ppm_tracked_plus": 298.3}


@pytest.mark.parametrize("xml, folder", [
    ("logic_results_missing.xml", "logic_results"),
    ("logic_results_empty.xml", "logic_results"),
    ("logic_results_truncated.xml", "logic_results"),
    ("logic_results.xml", "logic_results_garbled"),
])
def test_missing_empty_truncated_or_garbled_results_fail(xml, folder):
    with pytest.raises(logic.BenchError):
        logic.read_cases(CASES / xml, CASES / folder)


# ------------------------------------------------------------------------------
# Votes and loop filter
# ------------------------------------------------------------------------------

ALTERNATING = [k % 2 for k in range(16)]     # 0, 1, 0, ... after a last bit of 1, all transitions


def test_votes_early_when_the_edge_saw_the_old_bit():
    assert reference.votes(ALTERNATING, ALTERNATING, 1, 1) == (16, 0)
    assert reference.votes(ALTERNATING, ALTERNATING[1:] + [0], 1, 0) == (0, 16)


def test_votes_mixed_in_both_orders():
    early_first = ALTERNATING[:4] + ALTERNATING[5:] + [0]
    assert reference.votes(ALTERNATING, early_first, 1, 1) == (5, 11)
    late_first = ALTERNATING[1:5] + ALTERNATING[4:]
    assert reference.votes(ALTERNATING, late_first, 1, 0) == (11, 5)


def test_filter_known_answers():
    # acquire gain: one code a vote, less one LSB so the code moves one step at most
    assert reference.filter_step(0, 0, 5, 0, kp_shift=0, ki_shift=7) == (4095, 32)
    # track gain, late, wrapping below zero; the phase takes the integral from before the update
    assert reference.filter_step(0, 0, 1, 6, kp_shift=2, ki_shift=7) == ((1 << 18) - 1024, -32)
    assert reference.filter_step(0, -32, 1, 6, kp_shift=2, ki_shift=7) == ((1 << 18) - 1056, -64)
    # integral clamp
    assert reference.filter_step(0, 2040, 5, 0, kp_shift=2, ki_shift=7) == (1024 + 2040, 2047)
    # a step under a whole code needs four votes either way, an integral step five,
    # and a whole-code step takes any vote
    assert reference.filter_step(100, 50, 4, 1, kp_shift=2, ki_shift=7) == (150, 50)
    assert reference.filter_step(100, 50, 1, 4, kp_shift=2, ki_shift=7) == (150, 50)
    assert reference.filter_step(100, 50, 4, 0, kp_shift=2, ki_shift=7) == (100 + 1024 + 50, 50)
    assert reference.filter_step(100, 50, 0, 4, kp_shift=2, ki_shift=7) == ((1 << 18) + 100 - 1024 + 50, 50)
    assert reference.filter_step(100, 50, 2, 1, kp_shift=0, ki_shift=7) == (100 + 4095, 50)
    # tie: integral only
    assert reference.filter_step(100, 50, 3, 3, kp_shift=2, ki_shift=7) == (150, 50)
    # acquiring: integral held, early and late at the second gear
    assert reference.filter_step(0, 100, 5, 1, kp_shift=1, ki_shift=7, hold=True) == (2148, 100)
    assert reference.filter_step(5000, 100, 1, 5, kp_shift=1, ki_shift=7, hold=True) == (5000 - 1948, 100)


# ------------------------------------------------------------------------------
# Interpolator lines
# ------------------------------------------------------------------------------

def test_boundary_step_up_moves_the_thermometer_line_first():
    applied, lines = 15, reference.lines_of(15)
    applied, after = reference.pi_step(applied, lines, 17)
    assert applied == 15 and reference.changed_lines(lines, after) == ["therm[15]"]
    applied, final = reference.pi_step(applied, after, 17)
    assert applied == 16 and final == reference.lines_of(16)
    assert reference.changed_lines(after, final) == ["sign[0]"]
    assert not reference.pair_carries_unit(after, 0)


def test_boundary_step_down_moves_the_empty_sign_first():
    applied, lines = 16, reference.lines_of(16)
    applied, after = reference.pi_step(applied, lines, 14)
    assert applied == 16 and reference.changed_lines(lines, after) == ["sign[0]"]
    applied, final = reference.pi_step(applied, after, 14)
    assert applied == 15 and final == reference.lines_of(15)


def test_code_of_lines_reads_a_half_step_as_its_boundary():
    halfway = (reference.lines_of(16)[0], (0, 0))
    assert reference.code_of_lines(halfway) == 16
    assert reference.code_of_lines(reference.lines_of(37)) == 37


# ------------------------------------------------------------------------------
# Pattern errors
# ------------------------------------------------------------------------------

def words_of(bits):
    return [list(bits[start:start + 16]) for start in range(0, len(bits), 16)]


@pytest.mark.parametrize("pattern, generate", [("prbs31", prbs.prbs31), ("prbs7", prbs.prbs7)])
def test_one_wrong_bit_breaks_the_recurrence_three_times(pattern, generate):
    bits = [int(bit) for bit in generate(640)]
    clean = reference.PrbsMonitor(pattern)
    assert sum(max(clean.word(word), 0) for word in words_of(bits)) == 0
    bits[300] ^= 1
    wrong = reference.PrbsMonitor(pattern)
    assert sum(max(wrong.word(word), 0) for word in words_of(bits)) == 3


def test_wrong_pattern_is_not_clean():
    monitor = reference.PrbsMonitor("prbs31")
    bits = [int(bit) for bit in prbs.prbs7(640)]
    assert sum(max(monitor.word(word), 0) for word in words_of(bits)) > 100


def test_words_while_filling_are_marked():
    monitor = reference.PrbsMonitor("prbs31")
    bits = [int(bit) for bit in prbs.prbs31(48)]
    assert [monitor.word(word) for word in words_of(bits)] == [-1, -1, 0]


# ------------------------------------------------------------------------------
# Termination replica
# ------------------------------------------------------------------------------

def test_replica_rails_and_the_code_that_calibration_keeps():
    assert reference.replica_ohms(0) == pytest.approx(133.33, abs=0.01)
    assert reference.replica_ohms(31) == pytest.approx(80.0, abs=0.01)
    assert reference.transition_code(100.0) == 15
    assert reference.transition_code(200.0) == -1
    assert reference.transition_code(50.0) == 31


# ------------------------------------------------------------------------------
# Scoreboard
# ------------------------------------------------------------------------------

def edge(time, phase=0, integral=0, lines_i=None, lines_q=None, applied=(0, 16), freeze=0, early=0, late=0):
    return bench.Edge(time=time, word_data=0, word_edges=0, last_data=0, last_edge=0, early=early,
                      late=late, phase=phase, integral=integral, code_i=phase >> 12, freeze=freeze,
                      freeze_ack=freeze, acquire=0, kp_acq=0, kp_track=2, ki=7, override_enable=0,
                      override_code=0, lines_i=lines_i or reference.lines_of(applied[0]),
                      lines_q=lines_q or reference.lines_of(applied[1]), applied_i=applied[0],
                      applied_q=applied[1], lock=0, error_count=0)


def test_scoreboard_passes_held_words():
    checks, one_line = bench.Checks("case_01_known"), bench.OneLine()
    bench.score(checks, [edge(0), edge(8000), edge(16000)], one_line)
    assert checks.failed == 0 and one_line.violations == 0 and one_line.updates == 2


def test_scoreboard_flags_two_lines_in_one_update_and_a_wrong_phase():
    checks, one_line = bench.Checks("case_02_known"), bench.OneLine()
    both = ((1,) + (0,) * 15, (0, 1))      # therm[0] and sign[1] together, code 0 to 63
    bench.score(checks, [edge(0), edge(8000, lines_i=both), edge(16000, phase=4096, lines_i=both)], one_line)
    assert one_line.violations >= 1
    assert checks.failed == 2      # pi_code and cdr_filter against the contract
    assert any("changed therm[0], sign[1]" in message for message in one_line.messages)


def test_turn_round_halfway_through_a_boundary_step_goes_back_one_line():
    # Halfway from 15 to 16 (thermometer moved), the target jumps to 48, 33
    # codes down from 15, so the next code would be 14, two lines away.
    halfway = ((1,) * 16, (0, 0))
    applied, lines = reference.pi_step(15, halfway, 48)
    assert applied == 15 and lines == reference.lines_of(15)
    assert reference.changed_lines(halfway, lines) == ["therm[15]"]


def test_every_reachable_update_changes_one_line_at_most():
    states = {(0, reference.lines_of(0)), (16, reference.lines_of(16))}
    frontier = list(states)
    while frontier:
        applied, lines = frontier.pop()
        for target in range(64):
            after = reference.pi_step(applied, lines, target)
            changed = reference.changed_lines(lines, after[1])
            assert len(changed) <= 1
            for line in changed:
                if line.startswith("sign"):
                    pair = int(line[5])
                    assert not reference.pair_carries_unit(lines, pair)
                    assert not reference.pair_carries_unit(after[1], pair)
            if after not in states:
                states.add(after)
                frontier.append(after)
    assert len(states) > 64
