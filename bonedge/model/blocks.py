# ------------------------------------------------------------------------------
# blocks.py  Block simulations at the corner for the model
# ------------------------------------------------------------------------------

import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from scipy.interpolate import CubicSpline

from bonedge import interpolator, lane
from bonedge.measure import MeasurementError

from .parameters import CLOCK_PERIOD, CODE_STEP, SLICERS, Parameters

LINE_CM        = lane.LINE_CM
TABLE_CODES    = list(range(0, interpolator.CODES, 4))
INPUT_SWEEP    = "dec 100 10meg 4g"
CTLE_SWEEP     = "dec 100 1meg 20g"
DC_SWEEP       = (-1.0, 1.0, 0.01)    # V differential at the core


# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

def model_setup(corner="tt"):
    """The lane's set-up, with this bench's decks in a folder of their own."""
    setup = lane.Setup.from_environment(SimpleNamespace(corner=corner, behavioural=[]))
    folder = setup.folder.parent / "model"
    folder.mkdir(parents=True, exist_ok=True)
    if (setup.folder / ".spiceinit").is_file():
        shutil.copy(setup.folder / ".spiceinit", folder / ".spiceinit")
    setup.folder = folder
    return setup


def read_table(path, scale, names):
    """Columns of a wrdata file whose scale is not time (AC or DC), keyed by name."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    if len(lines) < 3:
        raise MeasurementError(f"{path}: {max(len(lines) - 1, 0)} data rows, at least 2 are needed")
    header = [word.lower() for word in lines[0]]
    if header[0] != scale:
        raise MeasurementError(f"{path}: header starts with {lines[0][0]!r}, not {scale}")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in {' '.join(lines[0])}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a row is short or not numeric") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: rows do not match the header or hold NaN")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: the {scale} column does not increase")
    result = {scale: table[:, 0]}
    for name in names:
        result[name] = table[:, header.index(name.lower())]
    return result


def _control(*lines):
    return "\n".join([".control", "set num_threads=1", lane.WAVEFORM_SETUP, *lines, ".endc"])


# ------------------------------------------------------------------------------
# Input impedance: pads and termination with the CTLE as load
# ------------------------------------------------------------------------------

def input_impedance(setup, trim):
    body = "\n".join([
        setup.includes("rx_term", "ctle"), lane.supplies(), "ven en 0 {vdd}",
        "* 100 ohm differential port at the line common mode",
        f"vcm cm 0 dc {LINE_CM}", "vdiff vdiff 0 dc 0 ac 1",
        "esrc_p src_p cm vdiff 0 0.5", "esrc_n cm src_n vdiff 0 0.5",
        "rsrc_p src_p i_p 50", "rsrc_n src_n i_n 50",
        "vi_p i_p pad_p dc 0", "vi_n i_n pad_n dc 0",
        "xterm pad_p pad_n core_p core_n ctap_copy trim0 trim1 trim2 trim3 trim4 en vdd 0 rx_term",
        lane.logic_levels("trim", trim, 5),
        "cw_core_p core_p 0 20f", "cw_core_n core_n 0 20f", "ccopy ctap_copy 0 100f",
        "xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd 0 bias_gen",
        "xctle core_p core_n din_p din_n ib_ctle1 ib_ctle2 en vdd 0 ctle",
        "cw_din_p din_p 0 30f", "cw_din_n din_n 0 30f",
        lane.slicer_loads("din_p din_n"),
        _control(f"ac {INPUT_SWEEP}",
                 "let zdiff = (v(pad_p) - v(pad_n)) / ((i(vi_p) - i(vi_n)) / 2)",
                 "let ratio = (v(core_p) - v(core_n)) / (v(pad_p) - v(pad_n))",
                 "let z_re = real(zdiff)", "let z_im = imag(zdiff)",
                 "let k_re = real(ratio)", "let k_im = imag(ratio)",
                 "wrdata input.txt z_re z_im k_re k_im")])
    _, cpu = lane.simulate(setup, "input", body, ["input.txt"])
    table = read_table(setup.folder / "input.txt", "frequency", ["z_re", "z_im", "k_re", "k_im"])
    return (table["frequency"], table["z_re"] + 1j * table["z_im"], table["k_re"] + 1j * table["k_im"]), cpu


# ------------------------------------------------------------------------------
# CTLE into four slicers: AC transfer and DC sweep
# ------------------------------------------------------------------------------

def ctle_response(setup):
    low, high, step = DC_SWEEP
    body = "\n".join([
        setup.includes("ctle"), lane.supplies(), "ven en 0 {vdd}",
        "* core nodes driven at the line common mode",
        f"vcm cm 0 dc {LINE_CM}", "vdiff vdiff 0 dc 0 ac 1",
        "ecore_p core_p cm vdiff 0 0.5", "ecore_n cm core_n vdiff 0 0.5",
        "xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd 0 bias_gen",
        "xctle core_p core_n din_p din_n ib_ctle1 ib_ctle2 en vdd 0 ctle",
        "cw_din_p din_p 0 30f", "cw_din_n din_n 0 30f",
        lane.slicer_loads("din_p din_n"),
        _control(f"ac {CTLE_SWEEP}",
                 "let gain = (v(din_p) - v(din_n)) / (v(core_p) - v(core_n))",
                 "let h_re = real(gain)", "let h_im = imag(gain)",
                 "wrdata ctle_ac.txt h_re h_im",
                 f"dc vdiff {low} {high} {step}",
                 "let vin = v(core_p) - v(core_n)", "let vout = v(din_p) - v(din_n)",
                 "wrdata ctle_dc.txt vin vout")])
    _, cpu = lane.simulate(setup, "ctle", body, ["ctle_ac.txt", "ctle_dc.txt"])
    ac = read_table(setup.folder / "ctle_ac.txt", "frequency", ["h_re", "h_im"])
    dc = read_table(setup.folder / "ctle_dc.txt", "v-sweep", ["vin", "vout"])
    return (ac["frequency"], ac["h_re"] + 1j * ac["h_im"], dc["vin"], dc["vout"]), cpu


# ------------------------------------------------------------------------------
# Interpolator phase table
# ------------------------------------------------------------------------------

def full_table(codes, phases):
    """Phases at every code of a slice from phases at some codes, periodic in 64 codes.

    The phase less the ideal code step (the INL) is unwrapped and passed
    through a periodic cubic spline.
    """
    codes = np.asarray(codes, dtype=float)
    order = np.argsort(codes)
    codes, phases = codes[order], np.asarray(phases, dtype=float)[order]
    if codes.size < 4 or len(np.unique(codes)) != codes.size:
        raise MeasurementError("a phase table needs at least 4 distinct codes")
    residual = np.unwrap((phases - codes * CODE_STEP) * 2 * np.pi / CLOCK_PERIOD) * CLOCK_PERIOD / (2 * np.pi)
    closing = residual[0] + np.round((residual[-1] - residual[0]) / CLOCK_PERIOD) * CLOCK_PERIOD
    spline = CubicSpline(np.append(codes, codes[0] + interpolator.CODES), np.append(residual, closing),
                         bc_type="periodic")
    every = np.arange(interpolator.CODES)
    return np.mod(spline(every) + every * CODE_STEP, CLOCK_PERIOD)


def slice_tables(table):
    """Per slicer, the phase against its own slice's code. The table is indexed by code_i,
    with the Q slice at q_code(code_i)."""
    result = {}
    for slicer in SLICERS:
        codes = sorted(table[slicer])
        own = codes if slicer[0] == "d" else [interpolator.q_code(code) for code in codes]
        result[slicer] = full_table(own, [table[slicer][code] for code in codes])
    return result


# ------------------------------------------------------------------------------
# All blocks
# ------------------------------------------------------------------------------

def block_parameters(setup, trim, log=print):
    """Model parameters from this run's own block simulations at the set-up's corner."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        table_run = pool.submit(lane.phase_table, setup, TABLE_CODES, "model_table")
        (frequency, impedance, ratio), input_cpu = input_impedance(setup, trim)
        (ctle_frequency, transfer, dc_input, dc_output), ctle_cpu = ctle_response(setup)
        table = table_run.result()
    phases = slice_tables(table)
    aperture = lane.measure_aperture(setup, {slicer: table[slicer][lane.APERTURE_CODE] for slicer in SLICERS})

    parameters = Parameters(
        corner=setup.corner, source=f"block simulations at {setup.corner}", trim=int(trim),
        frequency=frequency, input_impedance=impedance, core_ratio=ratio,
        ctle_frequency=ctle_frequency, ctle_transfer=transfer,
        dc_input=dc_input, dc_output=dc_output,
        phase=phases, phase_codes=list(TABLE_CODES),
        aperture={slicer: float(aperture[slicer]) for slicer in SLICERS},
        offset={slicer: 0.0 for slicer in SLICERS},
        notes=[f"trim code {trim}", f"phase table simulated at I codes {TABLE_CODES[0]} to {TABLE_CODES[-1]} "
               f"in steps of {TABLE_CODES[1] - TABLE_CODES[0]}, periodic cubic spline between",
               f"apertures from a sweep at code {lane.APERTURE_CODE}", "slicer offsets zero"])
    parameters.with_pulse()
    return parameters.check(), {"input": input_cpu, "ctle": ctle_cpu}
