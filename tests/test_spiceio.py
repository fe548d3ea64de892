# ------------------------------------------------------------------------------
# test_spiceio.py  Known-answer tests for the ngspice readers
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from bonedge.measure import MeasurementError, crossings, energy_per_bit, sample
from bonedge.spiceio import read_values, read_wrdata

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------------------
# Hand-written wrdata file
# ------------------------------------------------------------------------------

def test_short_file_values():
    data = read_wrdata(CASES / "wrdata_short.txt", ["V(xdut.din_p)", "v(xdut.din_n)", "i(vdd)"])
    assert set(data) == {"time", "V(xdut.din_p)", "v(xdut.din_n)", "i(vdd)"}
    assert data["time"] == pytest.approx([0.0, 1.0e-10, 2.5e-10, 4.0e-10, 5.0e-10], abs=1e-22)
    assert data["V(xdut.din_p)"] == pytest.approx([1.45, 1.40, 1.20, 1.00, 0.95])
    assert data["v(xdut.din_n)"] == pytest.approx([0.95, 1.00, 1.20, 1.40, 1.45])
    assert data["i(vdd)"] == pytest.approx([-2.0e-3, -2.5e-3, -3.0e-3, -2.5e-3, -2.0e-3])


def test_short_file_subset_of_columns():
    data = read_wrdata(CASES / "wrdata_short.txt", ["i(vdd)"])
    assert set(data) == {"time", "i(vdd)"}
    assert data["i(vdd)"][2] == pytest.approx(-3.0e-3)


@pytest.mark.parametrize("name", [
    "wrdata_truncated.txt",
    "wrdata_garbled.txt",
    "wrdata_empty.txt",
    "wrdata_one_row.txt",
    "wrdata_time_backward.txt",
    "wrdata_no_header.txt",
    "wrdata_nan.txt",
    "wrdata_missing.txt",
])
def test_bad_files_raise(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name, ["v(xdut.din_p)"])


@pytest.mark.parametrize("names", [["v(xdut.din_q)"], [], "v(xdut.din_p)"])
def test_bad_names_raise(names):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "wrdata_short.txt", names)


# ------------------------------------------------------------------------------
# Real ngspice output
# ------------------------------------------------------------------------------

# The RC pulse case is the output of the RC pulse deck kept beside it, run with
# ngspice -b. The section is 1 kohm into 1 pF, so the time constant is 1 ns and
# the 20 to 80% rise is ln(4) ns.

def test_real_file_columns():
    data = read_wrdata(CASES / "rc_pulse.txt", ["v(in)", "v(xdut.mid)", "V(OUT)", "i(vdd)"])
    time = data["time"]
    assert time.size == 82
    assert time[0] == 0.0 and time[-1] == pytest.approx(6e-9, abs=1e-18)

    assert np.all(data["v(in)"][time < 1e-9] == 0.0)
    assert np.allclose(data["v(in)"][(time > 1.1e-9) & (time < 3.1e-9)], 1.0)
    assert np.allclose(data["i(vdd)"], -1.8e-4)

    # The pulse settles 2.05 time constants after its mid-edge at 1.05 ns.
    settled = sample(time, data["V(OUT)"], [3.1e-9])[0]
    assert settled == pytest.approx(1 - math.exp(-2.05), rel=0.01)
    middle = sample(time, data["v(xdut.mid)"], [3.1e-9])[0]
    assert settled < middle < 1.0


def test_real_file_rise_and_energy():
    data = read_wrdata(CASES / "rc_pulse.txt", ["v(out)", "i(vdd)"])
    time = data["time"]
    low = crossings(time, data["v(out)"], 0.2, 1)[0]
    high = crossings(time, data["v(out)"], 0.8, 1)[0]
    assert high - low == pytest.approx(math.log(4) * 1e-9, rel=0.005, abs=0.0)

    # 0.18 mA from 1.8 V at 2 Gb/s
    energy = energy_per_bit(time, data["i(vdd)"], 1.8, 2e9, 1e-9, 5e-9)
    assert energy == pytest.approx(1.8 * 0.18e-3 / 2e9, rel=1e-6, abs=0.0)


# ------------------------------------------------------------------------------
# Log values
# ------------------------------------------------------------------------------

def test_real_log_values():
    values = read_values((CASES / "rc_pulse.log").read_text())
    assert values["trise"] == pytest.approx(1.385160e-09, abs=1e-15)
    assert values["vmean"] == pytest.approx(4.975780e-01, abs=1e-7)
    assert values["supply_ma"] == pytest.approx(0.18)
    assert "temp" not in values and "doing" not in values


def test_log_names_lower_case_and_last_value_kept():
    text = "Vout_Min = 1.5\nnoise\nvout_min   =  -2.5e-3 targ= 1e-9\n  eye_ui = 0.61\n"
    assert read_values(text) == {"vout_min": -2.5e-3, "eye_ui": 0.61}


@pytest.mark.parametrize("text", [
    "",
    "   \n",
    "no values here\n",
    "gain = failed\n",
    "gain = \n",
    "gain = nan\n",
    "gain = 1.5\nskew = 2.0e-1x\n",
])
def test_log_garbled_raises(text):
    with pytest.raises(MeasurementError):
        read_values(text)
