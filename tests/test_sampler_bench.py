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
