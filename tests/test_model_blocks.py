# ------------------------------------------------------------------------------
# test_model_blocks.py  Known answers for the model's block runs
# ------------------------------------------------------------------------------

import json
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from bonedge import decks
from bonedge.model import blocks

VDD = 1.8


def square(time, first_rise, period, edge=20e-12):
    """CMOS clock rising at first_rise + k * period, high for half a period."""
    phase = np.mod(time - first_rise + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rising - falling)


# ------------------------------------------------------------------------------
# Slicer aperture
# ------------------------------------------------------------------------------

CLOCK_PHASES = {"d0": 120e-12, "e0": 370e-12, "d1": 620e-12, "e1": 870e-12}


def aperture_wave(apertures):
    """A sweep run whose slicers sample the data exactly their aperture after their clock pin."""
    step = 1e-12
    stop = blocks.aperture_stop(CLOCK_PHASES)
    time = np.arange(0.0, stop, step)
    points = np.array(blocks.aperture_data(CLOCK_PHASES))
    diff = blocks.APERTURE_SWING / 2 * np.interp(time, points[:, 0], points[:, 1])
    wave = {"time": time, "v(din_p)": 1.2 + diff / 2, "v(din_n)": 1.2 - diff / 2}
    for slicer, node in decks.SLICER_CLOCKS.items():
        wave[f"v({node})"] = square(time, CLOCK_PHASES[slicer], decks.CLOCK_PERIOD)
        instants = CLOCK_PHASES[slicer] + apertures[slicer] + decks.CLOCK_PERIOD * np.arange(int(stop / decks.CLOCK_PERIOD))
        decision = np.interp(instants, time, diff) > 0
        held = np.searchsorted(instants, time, side="right") - 1
        wave[f"v({slicer})"] = np.where((held >= 0) & decision[np.clip(held, 0, None)], VDD, 0.0)
    return wave


def test_aperture_sweep_finds_each_slicer():
    # Unequal apertures, so a swapped slicer or a sign error shows.
    apertures = {"d0": 21e-12, "e0": 35e-12, "d1": 8e-12, "e1": 50e-12}
    found = blocks.aperture_figures(aperture_wave(apertures), VDD, CLOCK_PHASES)
    for slicer, value in apertures.items():
        assert found[slicer] == pytest.approx(value, abs=blocks.APERTURE_STEP / 2 + 1e-12), slicer


def test_aperture_sweep_fails_when_a_slicer_never_flips():
    wave = aperture_wave({"d0": 21e-12, "e0": 35e-12, "d1": 8e-12, "e1": 50e-12})
    wave["v(d1)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(decks.DeckError):
        blocks.aperture_figures(wave, VDD, CLOCK_PHASES)


def test_flip_point_is_the_midpoint():
    offsets = np.array([0.0, 3.0, 6.0, 9.0, 12.0])
    assert blocks.flip_point(offsets, np.array([1, 1, 1, 0, 0], dtype=bool), "d0") == pytest.approx(7.5)


@pytest.mark.parametrize("decisions", [[1, 0, 1, 0, 0], [0, 0, 1, 1, 1], [1, 1, 1, 1, 1]])
def test_flip_point_rejects_unclean_sweeps(decisions):
    with pytest.raises(decks.DeckError):
        blocks.flip_point(np.arange(5.0), np.array(decisions, dtype=bool), "d0")


def test_flip_point_rejects_unordered_offsets():
    with pytest.raises(decks.DeckError):
        blocks.flip_point(np.array([0.0, 6.0, 3.0, 9.0]), np.array([1, 1, 0, 0], dtype=bool), "d0")


# ------------------------------------------------------------------------------
# Phase table
# ------------------------------------------------------------------------------

TABLE_PHASES = {"d0": 610e-12, "e0": 860e-12, "d1": 110e-12, "e1": 360e-12}


def table_wave(path, codes, moved):
    """Clock pins whose phase is the code's own value plus moved ps, and 60 ps off for the
    first nanosecond after each code step."""
    time = np.arange(0.0, blocks.TABLE_START + len(codes) * blocks.STEP_TIME, 1e-12)
    columns = [time]
    for slicer, node in decks.SLICER_CLOCKS.items():
        index = np.clip(np.floor((time - blocks.TABLE_START) / blocks.STEP_TIME).astype(int), 0, len(codes) - 1)
        since = time - blocks.TABLE_START - index * blocks.STEP_TIME
        phase = TABLE_PHASES[slicer] + moved * np.array(codes)[index] * 1e-12 + np.where(since < 1e-9, 60e-12, 0.0)
        columns.append(square(time - phase + 0.5e-9, 0.5e-9, decks.CLOCK_PERIOD))
    header = "time " + " ".join(decks.probe_names())
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.6e")


@pytest.mark.parametrize("moved", [1.0, -2.0])
def test_phase_table_reads_each_code_after_it_settles(tmp_path, monkeypatch, moved):
    codes = [0, 4, 8]

    def simulate(setup, name, body, outputs=()):
        table_wave(tmp_path / f"{name}.txt", codes, moved)
        return "", 12.5

    monkeypatch.setattr(decks, "simulate", simulate)
    setup = fake_setup()
    setup.folder = tmp_path
    table, cpu = blocks.phase_table(setup, codes, "table")
    assert cpu == 12.5
    for slicer, phases in table.items():
        for code in codes:
            expected = np.mod(TABLE_PHASES[slicer] + moved * code * 1e-12, decks.CLOCK_PERIOD)
            assert phases[code] == pytest.approx(expected, abs=0.5e-12), (slicer, code)


def test_phase_table_fails_without_a_clock(tmp_path, monkeypatch):
    def simulate(setup, name, body, outputs=()):
        table_wave(tmp_path / f"{name}.txt", [0, 4], 1.0)
        text = (tmp_path / f"{name}.txt").read_text().splitlines()
        rows = [line.split() for line in text[1:]]
        for row in rows:
            row[3] = "0.0"
        (tmp_path / f"{name}.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
        return "", 1.0

    monkeypatch.setattr(decks, "simulate", simulate)
    setup = fake_setup()
    setup.folder = tmp_path
    with pytest.raises(decks.DeckError, match="e0"):
        blocks.phase_table(setup, [0, 4], "table")


# ------------------------------------------------------------------------------
# Module structure
# ------------------------------------------------------------------------------

def test_benches_below_the_lane_do_not_import_it():
    code = ("import json, sys, bonedge.decks, bonedge.calibration, bonedge.model, bonedge.model.blocks; "
            "print(json.dumps([name for name in sys.modules if name.startswith('bonedge')]))")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True, cwd=decks.ROOT)
    loaded = json.loads(result.stdout)
    assert "bonedge.decks" in loaded and "bonedge.model.blocks" in loaded
    assert "bonedge.lane" not in loaded


def test_lane_imports_the_model_and_decks():
    code = "import json, sys, bonedge.lane; print(json.dumps([name for name in sys.modules if name.startswith('bonedge')]))"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True, cwd=decks.ROOT)
    loaded = json.loads(result.stdout)
    assert {"bonedge.decks", "bonedge.model.blocks", "bonedge.calibration"} <= set(loaded)


# ------------------------------------------------------------------------------
# Clock-net wires in the block decks
# ------------------------------------------------------------------------------

class Captured(Exception):
    pass


@pytest.fixture
def captured(monkeypatch):
    decks_written = {}

    def simulate(setup, name, body, outputs=()):
        decks_written[name] = body
        raise Captured(name)

    monkeypatch.setattr(decks, "simulate", simulate)
    return decks_written


def fake_setup():
    levels = {name: f"/levels/{name}.spice" for name in decks.LEVELS}
    return SimpleNamespace(corner="tt", vdd=VDD, folder=None,
                           includes=lambda *names: "\n".join(f'.include "{levels[name]}"' for name in names))


@pytest.mark.parametrize("run", ["table", "aperture"])
def test_block_decks_place_the_clock_wires(captured, run):
    with pytest.raises(Captured):
        if run == "table":
            blocks.phase_table(fake_setup(), [0, 4], "table")
        else:
            blocks.measure_aperture(fake_setup(), {slicer: 0.1e-9 * k for k, slicer in enumerate(decks.SLICER_CLOCKS)})
    body = next(iter(captured.values()))
    assert '.include "/levels/clock_wires.spice"' in body
    assert [line for line in body.splitlines() if line.startswith("xwires ")] == [decks.CLOCK_WIRES]
    assert decks.CLOCK_WIRES.split()[1:] == ["cki_p", "cki_n", "ckq_p", "ckq_n", "pii_p", "pii_n", "piq_p", "piq_n", "0", "clock_wires"]


# ------------------------------------------------------------------------------
# Bench clocks
# ------------------------------------------------------------------------------

def evaluate(expression, time):
    functions = {"max": np.maximum, "min": np.minimum, "abs": np.abs, "floor": np.floor, "time": time}
    return eval(expression, {"__builtins__": {}}, functions)


def pulse(time, delay, low, high):
    """PULSE(low high delay edge edge period/2-edge period) written out."""
    edge, period = decks.CLOCK_EDGE, decks.CLOCK_PERIOD
    phase = np.mod(time - delay, period)
    level = np.interp(phase, [0, edge, period / 2, period / 2 + edge, period], [0, 1, 1, 0, 0])
    return np.where(time < delay, low, low + (high - low) * level)


def test_bench_clocks_follow_the_pulse_they_replace():
    time = np.arange(0.0, 5e-9, 1e-12)
    low, high = decks.CLOCK_CM - decks.CLOCK_SWING / 2, decks.CLOCK_CM + decks.CLOCK_SWING / 2
    sources = {}
    for line in decks.bench_clocks().splitlines():
        words = line.split()
        if words[0].startswith("bck_"):
            assert words[2] == "0" and words[3:5] == ["v", "="]
            sources[words[1]] = evaluate(" ".join(words[5:]), time)
    assert set(sources) == {"ck_i_ps", "ck_i_ns", "ck_q_ps", "ck_q_ns"}
    for name, delay in (("i", 0.0), ("q", decks.CLOCK_PERIOD / 4)):
        assert np.max(np.abs(sources[f"ck_{name}_ps"] - pulse(time, delay, low, high))) < 1e-9
        assert np.max(np.abs(sources[f"ck_{name}_ns"] - pulse(time, delay, high, low))) < 1e-9


def test_bench_clocks_keep_their_source_resistance():
    resistors = [line.split() for line in decks.bench_clocks().splitlines() if line.startswith("rck_")]
    assert sorted((words[1], words[2], words[3]) for words in resistors) == sorted(
        (f"ck_{name}_{side}s", f"ck_{name}_{side}", "50") for name in "iq" for side in "pn")


@pytest.mark.parametrize("delay", [-1e-12, decks.CLOCK_PERIOD / 2 - decks.CLOCK_EDGE])
def test_trapezoid_rejects_a_delay_it_cannot_copy(delay):
    with pytest.raises(decks.DeckError):
        decks.trapezoid(delay)
