# ------------------------------------------------------------------------------
# test_model_blocks.py  Known answers for the model's block runs
# ------------------------------------------------------------------------------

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
    stop = blocks.TABLE_START + (blocks.APERTURE_COUNT + 1) * decks.CLOCK_PERIOD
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
# Module structure
# ------------------------------------------------------------------------------

def test_benches_below_the_lane_do_not_import_it():
    code = ("import sys, bonedge.decks, bonedge.calibration, bonedge.model, bonedge.model.blocks; "
            "print(sorted(name for name in sys.modules if name.startswith('bonedge')))")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    loaded = eval(result.stdout)
    assert "bonedge.decks" in loaded and "bonedge.model.blocks" in loaded
    assert "bonedge.lane" not in loaded


def test_lane_imports_the_model_and_decks():
    code = "import sys, bonedge.lane; print(sorted(name for name in sys.modules if name.startswith('bonedge')))"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    loaded = eval(result.stdout)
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
