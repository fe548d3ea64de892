# ------------------------------------------------------------------------------
# test_logic_cases.py  Known answers of the logic bench's fault cases
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent / "logic"))

import bench            # noqa: E402
import reference        # noqa: E402
import rx_logic_cases   # noqa: E402


def record(time, phase=0, integral=0, freeze=0, early=0, late=0, mismatches=0, acquire=0, gains=(0, 3, 8),
           threshold=2, hop=0, preset=0):
    kp_acq, kp_track, ki = gains
    return bench.Edge(time=time, word_data=0, word_edges=0, last_data=0, last_edge=0, early=early, late=late,
                      phase=phase, integral=integral, code_i=phase >> 12, freeze=freeze, freeze_ack=freeze,
                      acquire=acquire, kp_acq=kp_acq, kp_track=kp_track, ki=ki, override_enable=0,
                      override_code=0, lines_i=reference.lines_of(0), lines_q=reference.lines_of(16),
                      applied_i=0, applied_q=16, lock=0, error_count=0, mismatches=mismatches,
                      hop_threshold=threshold, hop=hop, preset=preset)


# ------------------------------------------------------------------------------
# Forced mismatches
# ------------------------------------------------------------------------------

DATA = [0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1]
LOCKED = [0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1]     # each edge sample equal to the bit before it


def test_forced_mismatches_add_exactly_the_count_and_keep_the_votes():
    before = (reference.votes(DATA, LOCKED, 1, 1), reference.mismatches(DATA, LOCKED, 1, 1))
    edge = bench.mismatched(DATA, LOCKED, 3)
    assert reference.votes(DATA, edge, 1, 1) == before[0]
    assert reference.mismatches(DATA, edge, 1, 1) == before[1] + 3
    assert sum(a != b for a, b in zip(edge, LOCKED)) == 3


def test_forced_mismatches_stop_at_the_equal_pairs_and_leave_edge_15():
    equal_pairs = sum(DATA[position] == DATA[position + 1] for position in range(15))
    edge = bench.mismatched(DATA, LOCKED, 40)
    assert reference.mismatches(DATA, edge, 1, 1) == equal_pairs
    assert edge[15] == LOCKED[15]
    alternating = [position % 2 for position in range(16)]
    assert bench.mismatched(alternating, alternating, 3) == alternating


# ------------------------------------------------------------------------------
# Scoreboard across a stopped clock
# ------------------------------------------------------------------------------

def test_scoreboard_takes_an_edge_after_the_preset_as_frozen():
    checks = bench.Checks("case_01_known")
    bench.score(checks, [record(0, early=5, late=1), record(80000, freeze=1, preset=1)], bench.OneLine())
    assert checks.failed == 0


def test_scoreboard_flags_a_held_phase_without_the_preset():
    checks = bench.Checks("case_02_known")
    bench.score(checks, [record(0, early=5, late=1), record(80000, freeze=1)], bench.OneLine())
    assert any(message.startswith("filter against") for message in checks.messages)
    assert any(message.startswith("freeze_ack against") for message in checks.messages)


# ------------------------------------------------------------------------------
# First updates after a wake
# ------------------------------------------------------------------------------

def test_first_update_replayed_at_the_written_gains_only():
    # Acquiring, early, kp_acq_shift 3: 512 of phase, the integral held
    edges = [record(0, phase=8192, integral=16, early=6, late=2, acquire=1, gains=(3, 4, 9), threshold=0),
             record(8000, phase=8192 + 512 + 16, integral=16, acquire=1, gains=(3, 4, 9), threshold=0)]
    assert rx_logic_cases.first_updates(edges, 1, 0x943, 0) == ([], 1, [])
    assert rx_logic_cases.first_updates(edges, 1, 0x830, 0)[0] == [0]
    assert rx_logic_cases.first_updates(edges, 1, 0x942, 0)[0] == [0]


def test_would_hop_against_the_threshold_both_ways():
    edges = [record(0, early=2, late=2, mismatches=3, acquire=1), record(8000, acquire=1)]
    assert rx_logic_cases.would_hop(edges, 1, 2)
    assert rx_logic_cases.would_hop(edges, 1, 3)
    assert not rx_logic_cases.would_hop(edges, 1, 4)
    assert not rx_logic_cases.would_hop(edges, 1, 0)


# ------------------------------------------------------------------------------
# Calibration search
# ------------------------------------------------------------------------------

def test_search_trims_alternate_with_the_decisions():
    assert rx_logic_cases.search_trims(rx_logic_cases.ohms_between(21, 22)) == [16, 24, 20, 22, 21, 21]
    assert rx_logic_cases.search_trims(rx_logic_cases.ohms_between(10, 11)) == [16, 8, 12, 10, 11, 10]
    assert rx_logic_cases.search_trims(200.0) == [16, 8, 4, 2, 1, 0]
