# ------------------------------------------------------------------------------
# test_pi_code_states.py  Reachable pi_code states behind its short selects
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "logic"))

import reference   # noqa: E402

CODES = reference.CODES


def reachable_states():
    states = {(0, reference.lines_of(0)), (16, reference.lines_of(16))}
    frontier = list(states)
    while frontier:
        applied, lines = frontier.pop()
        for target in range(CODES):
            after = reference.pi_step(applied, lines, target)
            if after not in states:
                states.add(after)
                frontier.append(after)
    return states


STATES = reachable_states()
CODE_OF_LINES = {reference.lines_of(code): code for code in range(CODES)}


def whole(applied, lines):
    return lines == reference.lines_of(applied)


# ------------------------------------------------------------------------------
# Settled: whole lines and the applied code
# ------------------------------------------------------------------------------

def test_reachable_states_are_the_codes_and_eight_half_steps():
    assert len(STATES) == 72
    assert sum(1 for applied, lines in STATES if whole(applied, lines)) == 64


def test_only_whole_lines_carry_a_code_and_it_is_the_applied_one():
    for applied, lines in STATES:
        code = CODE_OF_LINES.get(lines)
        assert (code is not None) == whole(applied, lines)
        assert code is None or code == applied


def test_a_sign_first_half_step_would_carry_code_17():
    # Code 17's lines are one sign away from code 15's and code 16's; a
    # half-done step that moved the sign first would carry them.
    applied, lines = 15, (reference.lines_of(15)[0], reference.lines_of(16)[1])
    assert CODE_OF_LINES.get(lines) == 17 and not whole(applied, lines)


# ------------------------------------------------------------------------------
# Steps: whole lines and the quadrant position
# ------------------------------------------------------------------------------

def steps(applied, whole_lines, up):
    edge = 15 if up else 0
    return whole_lines != (applied % 16 == edge)


@pytest.mark.parametrize("up", [True, False])
def test_a_step_takes_the_neighbouring_code_as_the_short_rule_says(up):
    checked = 0
    for applied, lines in STATES:
        target = (applied + 1) % CODES if up else (applied - 1) % CODES
        after, _ = reference.pi_step(applied, lines, target)
        assert (after != applied) == steps(applied, whole(applied, lines), up)
        checked += 1
    assert checked == 72


def test_short_rule_in_both_directions():
    # whole at 15: up crosses the boundary, down does not
    assert not steps(15, True, True) and steps(15, True, False)
    # half done at 15 toward 16: up completes it, down turns away
    assert steps(15, False, True) and not steps(15, False, False)
    # whole at 16: down crosses the boundary
    assert not steps(16, True, False) and steps(16, True, True)


# ------------------------------------------------------------------------------
# The whole update as pi_code forms it
# ------------------------------------------------------------------------------

def half_step(code, toward):
    start, goal = reference.lines_of(code), reference.lines_of(toward)
    pair_empty = all(start[0]) if start[1][0] != goal[1][0] else not any(start[0])
    return (start[0], goal[1]) if pair_empty else (goal[0], start[1])


def short_update(applied, lines, target):
    whole_lines = whole(applied, lines)
    if whole_lines and applied == target:
        return applied, lines
    up = (target - applied) % CODES <= CODES // 2
    toward = (applied + 1) % CODES if up else (applied - 1) % CODES
    if steps(applied, whole_lines, up):
        return toward, reference.lines_of(toward)
    if whole_lines:
        return applied, half_step(applied, toward)
    return applied, reference.lines_of(applied)


def test_short_update_equals_the_reference_in_every_reachable_state():
    compared = 0
    for applied, lines in STATES:
        for target in range(CODES):
            assert short_update(applied, lines, target) == reference.pi_step(applied, lines, target)
            compared += 1
    assert compared == 72 * 64


def test_short_update_differs_from_the_reference_outside_the_reachable_states():
    # Code 6's lines with code 5 applied are not reachable. The reference
    # takes code 6 without a line change, the short rule restores code 5.
    therm = list(reference.lines_of(5)[0])
    therm[5] = 1
    lines = (tuple(therm), reference.lines_of(5)[1])
    assert (5, lines) not in STATES
    assert short_update(5, lines, 9) != reference.pi_step(5, lines, 9)
