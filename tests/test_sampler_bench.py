# ------------------------------------------------------------------------------
# test_sampler_bench.py  Sampler bench clocks and wire loads
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sampler.sp"

SUFFIXES = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3"}
CLOCKS = ("bck_i_p", "bck_i_n", "bck_q_p", "bck_q_n")


# ------------------------------------------------------------------------------
# Reading the deck
# ------------------------------------------------------------------------------

def python_expression(text):
    text = re.sub(r"(?<![\w.])(\d+(?:\.\d*)?)([fpnum])(?![\w])",
                  lambda match: match.group(1) + SUFFIXES[match.group(2)], text)
    return text.replace("{", "(").replace("}", ")")


def clock_sources(text):
    """Clock voltage functions of time, from the deck's .param, .func and B lines."""
    names = {"abs": abs, "floor": math.floor, "max": max, "min": min}
    for name in ("t_clock", "t_ramp", "t_onset"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*(.+?)\s*$", text, re.M)
        if not found:
            raise ValueError(f"the deck sets no {name}")
        names[name] = eval(python_expression(found.group(1)), {}, dict(names))
    for found in re.finditer(r"^\.func\s+(\w+)\((\w+)\)\s*\{(.*)\}\s*$", text, re.M):
        name, argument, body = found.groups()
        code = compile(python_expression(body), name, "eval")
        names[name] = (lambda code, argument: lambda value: eval(
            code, {}, {**names, argument: value}))(code, argument)
    sources = {}
    for name in CLOCKS:
        found = re.search(rf"^{name}\s+\S+\s+0\s+v\s*=\s*(.+)$", text, re.M)
        if not found:
            raise ValueError(f"the deck has no B-source {name}")
        code = compile(python_expression(found.group(1)), name, "eval")
        sources[name] = (lambda code: lambda time: eval(code, {}, {**names, "time": time}))(code)
    return sources


def differential(sources, side, times):
    plus, minus = sources[f"bck_{side}_p"], sources[f"bck_{side}_n"]
    return np.array([plus(time) - minus(time) for time in times])


def rising_crossings(times, values):
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    return times[index] - values[index] * (times[index + 1] - times[index]) / (
        values[index + 1] - values[index])


@pytest.fixture(scope="module")
def sources():
    return clock_sources(DECK.read_text())


TIMES = np.arange(0, 6e-9, 1e-12)


# ------------------------------------------------------------------------------
# Clock shape
# ------------------------------------------------------------------------------

def test_clocks_start_balanced_at_the_common_mode(sources):
    for name in CLOCKS:
        assert sources[name](0.0) == pytest.approx(1.3)


def test_clock_swing_and_edges(sources):
    values = differential(sources, "i", TIMES)
    assert values.max() == pytest.approx(0.8)
    assert values.min() == pytest.approx(-0.8)
    settled = (TIMES > 1.5e-9) & (TIMES < 2.5e-9)
    level = values[settled]
    rising = np.nonzero((level[:-1] <= -0.64) & (level[1:] > -0.64))[0]
    top = np.nonzero((level[:-1] < 0.64) & (level[1:] >= 0.64))[0]
    assert len(rising) == len(top) == 1
    assert (top[0] - rising[0]) * 1e-12 == pytest.approx(80e-12, abs=2e-12)


def test_i_crosses_on_whole_nanoseconds_and_q_a_quarter_later(sources):
    crossings_i = rising_crossings(TIMES, differential(sources, "i", TIMES))
    crossings_q = rising_crossings(TIMES, differential(sources, "q", TIMES))
    assert crossings_i == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9, 5e-9], abs=1e-13)
    assert crossings_q == pytest.approx([1.25e-9, 2.25e-9, 3.25e-9, 4.25e-9, 5.25e-9], abs=1e-13)


def test_first_pulse_leaves_no_mean_behind(sources):
    for side in ("i", "q"):
        values = differential(sources, side, TIMES)
        running = np.cumsum(values) * 1e-12
        half_area = 0.8 * 225e-12
        window = (TIMES > 1.5e-9) & (TIMES < 5.5e-9)
        assert abs(running[window].mean()) < 0.02 * half_area
        assert running[window].max() == pytest.approx(half_area, rel=0.02)


def test_a_square_wave_started_on_its_crossing_fails():
    text = DECK.read_text().replace("onset(time - t_onset)", "onset(time + 50p)")
    values = differential(clock_sources(text), "i", TIMES)
    window = (TIMES > 1.5e-9) & (TIMES < 5.5e-9)
    assert abs((np.cumsum(values) * 1e-12)[window].mean()) > 0.5 * 0.8 * 225e-12


def test_missing_clock_function_fails():
    text = re.sub(r"^\.func trap.*$", "", DECK.read_text(), flags=re.M)
    with pytest.raises(NameError):
        clock_sources(text)["bck_i_p"](1e-9)


def test_missing_clock_source_fails():
    text = re.sub(r"^bck_q_n.*$", "", DECK.read_text(), flags=re.M)
    with pytest.raises(ValueError, match="bck_q_n"):
        clock_sources(text)


# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

def test_clock_wires_sit_on_receiver_and_interpolator_outputs():
    text = DECK.read_text()
    placed = re.findall(r"^x\w+\s+(.*?)\s+clock_wires\s*$", text, re.M)
    assert placed == ["cki_p cki_n ckq_p ckq_n pii_p pii_n piq_p piq_n 0"]
    assert '.include "spice/clock_wires.spice"' in text


def test_bench_clocks_carry_no_breakpoints():
    text = DECK.read_text()
    assert not re.search(r"^v\w*\s+ck_[iq]_[pn]s\s", text, re.M)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def control_lines(text):
    """Lines of the deck's .control section, stripped of indentation."""
    start = text.find("\n.control\n")
    end = text.find("\n.endc", start)
    if start < 0 or end < 0:
        raise ValueError("the deck has no .control section")
    return [line.strip() for line in text[start:end].splitlines()]


def step_polarity(text):
    """Direction of the data step of D0, E0, D1 and E1, +1 rising."""
    found = {}
    for line in control_lines(text):
        match = re.fullmatch(r"let polarity\[(\d)\]\s*=\s*(-?1)", line)
        if match:
            found[int(match.group(1))] = int(match.group(2))
    if sorted(found) != [0, 1, 2, 3]:
        raise ValueError("the deck does not set the step direction of all four slicers")
    return [found[index] for index in range(4)]


def unguarded_stops(text):
    """Stops on time = t that are not followed by a stop on time > t."""
    lines = control_lines(text)
    missing = []
    for index, line in enumerate(lines):
        match = re.fullmatch(r"stop when time = (\S+)", line)
        if match:
            following = lines[index + 1] if index + 1 < len(lines) else ""
            if following != f"stop when time > {match.group(1)}":
                missing.append(line)
    return missing


def test_data_slicers_see_rising_steps_and_edge_slicers_falling():
    assert step_polarity(DECK.read_text()) == [1, -1, 1, -1]


def test_swapped_step_direction_is_read_as_swapped():
    text = DECK.read_text().replace("let polarity[0] = 1", "let polarity[0] = -1")
    assert step_polarity(text) == [-1, -1, 1, -1]


def test_missing_step_direction_fails():
    text = re.sub(r"^\s*let polarity\[3\].*$", "", DECK.read_text(), flags=re.M)
    with pytest.raises(ValueError, match="all four"):
        step_polarity(text)


def test_every_stop_has_a_fallback():
    text = DECK.read_text()
    assert len(re.findall(r"^\s*stop when time = ", text, re.M)) == 3
    assert unguarded_stops(text) == []


def test_a_stop_without_fallback_is_found():
    text = DECK.read_text().replace("stop when time > $&t_first\n", "", 1)
    assert unguarded_stops(text) == ["stop when time = $&t_first"]


def test_deck_without_control_section_fails():
    with pytest.raises(ValueError, match="control"):
        control_lines(DECK.read_text().replace(".control", ".c0ntrol"))


def test_toggle_cycle_figures_wait_for_the_toggle_cycle():
    lines = control_lines(DECK.read_text())
    guard = lines.index("if t_tog > 0")
    close = guard + lines[guard:].index("end")
    for name in ("t_cki_fall", "t_conv_fall", "t_q_d0", "idd"):
        where = [index for index, line in enumerate(lines)
                 if line.startswith(f"meas tran {name} ")]
        assert len(where) == 1
        assert guard < where[0] < close


# ------------------------------------------------------------------------------
# Stops and reads
# ------------------------------------------------------------------------------

SLICERS = ("d0", "e0", "d1", "e1")

# Latest change of a near-threshold decision after its clock edge (ss_cold,
# traced copy of the two-stop deck) and least aperture (E1 at ff_cold, run
# bank-ff_cold), extracted bank
LATEST_DECISION = 748e-12
LEAST_APERTURE  = 30.2e-12


def control_value(text, name):
    """Value in seconds or plain units of a `let name = value` line."""
    for line in control_lines(text):
        match = re.fullmatch(rf"let {name}\s*=\s*(\S+)", line)
        if match:
            try:
                return float(eval(python_expression(match.group(1)), {}, {}))
            except (NameError, SyntaxError) as error:
                raise ValueError(f"the deck's {name} is not a number") from error
    raise ValueError(f"the deck sets no {name}")


def slicer_reads(text):
    """Clock pin and output read at the stop of each slicer, by slicer index."""
    lines = control_lines(text)
    reads = {}
    for index, line in enumerate(lines):
        match = re.fullmatch(r"if slicer = (\d)", line)
        if not match or index + 2 >= len(lines):
            continue
        clock = re.fullmatch(r"set pin = xdut\.(ck_\w+)", lines[index + 1])
        output = re.fullmatch(r"set out = (\w+)", lines[index + 2])
        if clock and output:
            reads[int(match.group(1))] = (clock.group(1), output.group(1))
    if sorted(reads) != [0, 1, 2, 3]:
        raise ValueError("the deck does not read all four slicers")
    return [reads[index] for index in range(4)]


def guarded_crossing(text):
    """Whether the crossing measure sits inside the low-start and high-top checks."""
    lines = control_lines(text)
    where = [index for index, line in enumerate(lines)
             if line.startswith("meas tran ca when v($pin)")]
    if len(where) != 1:
        raise ValueError("the deck has no single crossing measure of the read")
    index = where[0]
    return (lines[index - 3] == "if pin_low < vsupply/2"
            and lines[index - 2] == "meas tran pin_top max v($pin) from=$&t_low to=$&now > /dev/null"
            and lines[index - 1] == "if pin_top > vsupply/2"
            and lines[index + 1] == "end" and lines[index + 2] == "end")


def read_margins(t_read, t_turn, t_edge):
    """Time left after the latest decision, and before the next step's turn."""
    late = t_read - LATEST_DECISION
    early = 1e-9 + LEAST_APERTURE - t_turn - t_edge - t_read
    return late, early


def first_stop(crossing, last, t_read, gap):
    stop = crossing + t_read
    if stop < last + gap:
        stop = crossing + 1e-9 + t_read
    return stop


def stalled(now, last, gap):
    return now < last + gap


def guard_names(text):
    """Names added to the last stop in the first-stop rule and the stall check."""
    first = stall = None
    for line in control_lines(text):
        match = re.fullmatch(r"if t_next < time\[length\(time\)-1\] \+ (\w+)", line)
        if match:
            first = match.group(1)
        match = re.fullmatch(r"if now < t_last \+ (\w+)", line)
        if match:
            stall = match.group(1)
    if first is None or stall is None:
        raise ValueError("the deck has no first-stop rule or no stall check")
    return first, stall


def test_each_stop_reads_its_own_slicer():
    assert slicer_reads(DECK.read_text()) == [(f"ck_{name}", name) for name in SLICERS]


def test_a_read_on_another_slicers_clock_is_seen():
    text = DECK.read_text().replace("set pin = xdut.ck_e0", "set pin = xdut.ck_d0")
    assert slicer_reads(text)[1] == ("ck_d0", "e0")


def test_missing_read_fails():
    text = DECK.read_text().replace("set out = e1", "set out e1")
    with pytest.raises(ValueError, match="all four"):
        slicer_reads(text)


def test_crossing_is_measured_only_on_a_rising_pin():
    assert guarded_crossing(DECK.read_text())


def test_an_unguarded_crossing_is_found():
    text = DECK.read_text().replace("  if pin_top > vsupply/2\n", "  if pin_top > 0\n")
    assert not guarded_crossing(text)


def test_a_deck_without_the_crossing_measure_fails():
    text = DECK.read_text().replace("meas tran ca when v($pin)", "meas tran ca when v($pinx)")
    with pytest.raises(ValueError, match="crossing"):
        guarded_crossing(text)


def test_reads_come_after_the_latest_decision_and_before_the_next_turn():
    text = DECK.read_text()
    t_read = control_value(text, "t_read")
    t_turn = control_value(text, "t_turn")
    t_edge = float(eval(python_expression(
        re.search(r"^\.param\s+t_edge\s*=\s*(\S+)", text, re.M).group(1))))
    assert t_read == pytest.approx(900e-12)
    late, early = read_margins(t_read, t_turn, t_edge)
    assert late == pytest.approx(152e-12)
    assert early == pytest.approx(10.2e-12)


def test_reads_at_half_or_twice_the_delay_fail():
    assert read_margins(450e-12, 100e-12, 20e-12)[0] < 0
    assert read_margins(1800e-12, 100e-12, 20e-12)[1] < 0
    assert read_margins(650e-12, 100e-12, 20e-12)[0] < 0


def test_garbled_read_delay_fails():
    text = DECK.read_text().replace("let t_read      = 900p", "let t_read      = 9x0p")
    with pytest.raises(ValueError, match="t_read"):
        control_value(text, "t_read")


def test_missing_read_delay_fails():
    text = re.sub(r"^let t_read .*$", "", DECK.read_text(), flags=re.M)
    with pytest.raises(ValueError, match="t_read"):
        control_value(text, "t_read")


def test_first_stop_and_stall_check_share_one_gap():
    text = DECK.read_text()
    first, stall = guard_names(text)
    assert first == stall == "gap_min"
    assert control_value(text, "gap_min") == pytest.approx(100e-12)


def test_a_first_stop_77_ps_on_moves_a_cycle_and_is_not_stalled():
    crossing, last = 10e-9, 10.823e-9
    stop = first_stop(crossing, last, 900e-12, 100e-12)
    assert stop == pytest.approx(11.9e-9)
    assert not stalled(stop, last, 100e-12)
    assert first_stop(crossing, 10.7e-9, 900e-12, 100e-12) == pytest.approx(10.9e-9)


def test_the_old_50_ps_rule_leaves_a_stall():
    crossing, last = 10e-9, 10.823e-9
    stop = first_stop(crossing, last, 900e-12, 50e-12)
    assert stop == pytest.approx(10.9e-9)
    assert stalled(stop, last, 100e-12)


def test_a_deck_without_stall_check_fails():
    text = DECK.read_text().replace("if now < t_last + gap_min", "if now < t_last")
    with pytest.raises(ValueError, match="stall"):
        guard_names(text)


# ------------------------------------------------------------------------------
# Passes after a decision of the old level
# ------------------------------------------------------------------------------

def bisect_with_memory(after_old, after_new, low, high, clear, resolution=0.5e-12):
    """Instant found for a rising step when the threshold follows the last decision.

    With clear set, a slicer whose last decision was the new level gets a
    step clear past its bracket first, as the deck does.
    """
    fresh = True
    for _ in range(200):
        if high - low <= resolution:
            return (low + high) / 2
        if fresh and clear is not None:
            step = high + clear
            threshold = after_new
            fresh = step < threshold
            continue
        step = (low + high) / 2
        threshold = after_new if fresh else after_old
        fresh = step < threshold
        if fresh:
            low = step
        else:
            high = step
    raise RuntimeError("the search did not close")


def test_passes_after_an_old_decision_find_that_threshold():
    clear = control_value(DECK.read_text(), "t_clear")
    assert clear == pytest.approx(40e-12)
    assert bisect_with_memory(60e-12, 63e-12, 52e-12, 68e-12, clear) == pytest.approx(60e-12, abs=0.5e-12)
    assert bisect_with_memory(63e-12, 60e-12, 52e-12, 68e-12, clear) == pytest.approx(63e-12, abs=0.5e-12)


def test_passes_of_either_history_miss_the_threshold():
    found = bisect_with_memory(60e-12, 63e-12, 56e-12, 64e-12, None)
    assert abs(found - 60e-12) > 1e-12


def test_a_clearing_step_inside_the_threshold_never_closes():
    with pytest.raises(RuntimeError):
        bisect_with_memory(60e-12, 90e-12, 52e-12, 68e-12, 10e-12)
