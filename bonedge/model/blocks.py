# ------------------------------------------------------------------------------
# blocks.py  Block simulations at the corner for the model
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from scipy.interpolate import CubicSpline

from bonedge import decks, interpolator, measure, prbs, spiceio
from bonedge.measure import MeasurementError

from . import ctle, eye, pulse
from .parameters import CLOCK_PERIOD, CODE_STEP, SLICERS, Parameters

TABLE_CODES    = list(range(0, interpolator.CODES, 4))
INPUT_SWEEP    = "dec 100 10meg 4g"
CTLE_SWEEP     = "dec 100 1meg 20g"
DC_SWEEP       = (-1.0, 1.0, 0.01)    # V differential at the core

STEP_TIME      = 2.5e-9   # time per code in the phase table runs
# The converters' coupled inputs settle with a time constant of about three
# clock cycles. At ss_hot the slicer clock pins still drift 3.0 ps a cycle
# at 10 ns on the schematic and 4.7 ps on the extracted bank, more than an
# aperture step, and under 0.2 ps a cycle at 20 ns.
TABLE_START    = 20e-9

# Aperture sweep: one data step near each slicer's clock edge every cycle
APERTURE_FROM  = 0.0      # step time from the slicer's clock-pin crossing
APERTURE_STEP  = 3e-12
APERTURE_COUNT = 48       # steps to 141 ps, past the drawn slicers' 87 ps aperture at ss_cold
APERTURE_SWING = 0.05     # differential step, V, through the data source resistance
APERTURE_EDGE  = 20e-12
APERTURE_CODE  = 0
DATA_SOURCE_R  = 200
APERTURE_READ  = 100e-12  # run time kept after the last decision is read


# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

def model_setup(corner="tt"):
    """The lane's set-up, with this bench's decks in a folder of their own."""
    setup = decks.Setup.from_environment(SimpleNamespace(corner=corner, behavioural=[]))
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
    return "\n".join([".control", "set num_threads=1", decks.WAVEFORM_SETUP, *lines, ".endc"])


# ------------------------------------------------------------------------------
# Input impedance: pads and termination with the CTLE as load
# ------------------------------------------------------------------------------

def input_impedance(setup, trim):
    body = "\n".join([
        setup.includes("rx_term", "ctle"), decks.supplies(), "ven en 0 {vdd}",
        "* 100 ohm differential port at the line common mode",
        f"vcm cm 0 dc {decks.LINE_CM}", "vdiff vdiff 0 dc 0 ac 1",
        "esrc_p src_p cm vdiff 0 0.5", "esrc_n cm src_n vdiff 0 0.5",
        "rsrc_p src_p i_p 50", "rsrc_n src_n i_n 50",
        "vi_p i_p pad_p dc 0", "vi_n i_n pad_n dc 0",
        "xterm pad_p pad_n core_p core_n ctap_copy trim0 trim1 trim2 trim3 trim4 en vdd 0 rx_term",
        decks.logic_levels("trim", trim, 5),
        "cw_core_p core_p 0 20f", "cw_core_n core_n 0 20f", "ccopy ctap_copy 0 100f",
        "xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd 0 bias_gen",
        "xctle core_p core_n din_p din_n ib_ctle1 ib_ctle2 en vdd 0 ctle",
        "cw_din_p din_p 0 30f", "cw_din_n din_n 0 30f",
        decks.slicer_loads("din_p din_n"),
        _control(f"ac {INPUT_SWEEP}",
                 "let zdiff = (v(pad_p) - v(pad_n)) / ((i(vi_p) - i(vi_n)) / 2)",
                 "let ratio = (v(core_p) - v(core_n)) / (v(pad_p) - v(pad_n))",
                 "let z_re = real(zdiff)", "let z_im = imag(zdiff)",
                 "let k_re = real(ratio)", "let k_im = imag(ratio)",
                 "wrdata input.txt z_re z_im k_re k_im")])
    _, cpu = decks.simulate(setup, "input", body, ["input.txt"])
    table = read_table(setup.folder / "input.txt", "frequency", ["z_re", "z_im", "k_re", "k_im"])
    return (table["frequency"], table["z_re"] + 1j * table["z_im"], table["k_re"] + 1j * table["k_im"]), cpu


# ------------------------------------------------------------------------------
# CTLE into four slicers: AC transfer and DC sweep
# ------------------------------------------------------------------------------

def ctle_response(setup):
    low, high, step = DC_SWEEP
    body = "\n".join([
        setup.includes("ctle"), decks.supplies(), "ven en 0 {vdd}",
        "* core nodes driven at the line common mode",
        f"vcm cm 0 dc {decks.LINE_CM}", "vdiff vdiff 0 dc 0 ac 1",
        "ecore_p core_p cm vdiff 0 0.5", "ecore_n cm core_n vdiff 0 0.5",
        "xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd 0 bias_gen",
        "xctle core_p core_n din_p din_n ib_ctle1 ib_ctle2 en vdd 0 ctle",
        "cw_din_p din_p 0 30f", "cw_din_n din_n 0 30f",
        decks.slicer_loads("din_p din_n"),
        _control(f"ac {CTLE_SWEEP}",
                 "let gain = (v(din_p) - v(din_n)) / (v(core_p) - v(core_n))",
                 "let h_re = real(gain)", "let h_im = imag(gain)",
                 "wrdata ctle_ac.txt h_re h_im",
                 f"dc vdiff {low} {high} {step}",
                 "let vin = v(core_p) - v(core_n)", "let vout = v(din_p) - v(din_n)",
                 "wrdata ctle_dc.txt vin vout")])
    _, cpu = decks.simulate(setup, "ctle", body, ["ctle_ac.txt", "ctle_dc.txt"])
    ac = read_table(setup.folder / "ctle_ac.txt", "frequency", ["h_re", "h_im"])
    dc = read_table(setup.folder / "ctle_dc.txt", "v-sweep", ["vin", "vout"])
    return (ac["frequency"], ac["h_re"] + 1j * ac["h_im"], dc["vin"], dc["vout"]), cpu


# ------------------------------------------------------------------------------
# CTLE large-signal delay and gain, clocked slicers as load
# ------------------------------------------------------------------------------

TRANSIENT_BITS   = 100
TRANSIENT_SETTLE = 20          # bits left out of the fit
TRANSIENT_STEP   = 10e-12      # PWL spacing of the core drive
FIT_STEP         = 5e-12


def slicer_clock(name, delay, inverted):
    """CMOS clock of a slicer pin from the bench, 100 ps edges behind 100 ohm."""
    sign = "-" if inverted else "+"
    return "\n".join([f"bck_{name} ck_{name}_s 0 v = {{vdd}} / 2 * (1 {sign} {decks.trapezoid(delay)})",
                      f"rck_{name} ck_{name}_s ck_{name} 100"])


def ctle_transient(setup, parameters, bits=None):
    """Delay and gain of the CTLE's large-signal output against the model's prediction.

    The core nodes are driven with the model's own linear core waveform for
    a PRBS7 pattern from rest, and the four slicers are clocked as in the
    lane, so their kickback and changing input capacitance load the CTLE.
    The model's slicer input for the same bits, linear transfer then DC
    compression, is fitted to the transient by a delay and a gain.
    """
    bits = prbs.prbs7(TRANSIENT_BITS) if bits is None else np.asarray(bits, dtype=np.uint8)
    stop = bits.size * decks.UI
    drive_time = np.arange(0.0, stop + TRANSIENT_STEP / 2, TRANSIENT_STEP)
    core_time, core_pulse = pulse.core_pulse_response(parameters)
    core = eye.rest_waveform(core_time, core_pulse, bits, drive_time)

    clocks = [slicer_clock("d0", 0.0, False), slicer_clock("e0", decks.CLOCK_PERIOD / 4, False),
              slicer_clock("d1", 0.0, True), slicer_clock("e1", decks.CLOCK_PERIOD / 4, True)]
    loads = [f"xload_{name} din_p din_n ck_{name} out_{name}_p out_{name}_n vdd 0 strongarm_slicer"
             for name in ("d0", "e0", "d1", "e1")]
    probes = ["v(din_p)", "v(din_n)"]
    body = "\n".join([
        setup.includes("ctle"), decks.supplies(), "ven en 0 {vdd}",
        "* core nodes driven with the model's core waveform at the line common mode",
        f"vcm cm 0 dc {decks.LINE_CM}",
        decks.pwl_lines("vdiff", "vdiff", list(zip(drive_time, core)), 0.0, 1.0),
        "ecore_p core_p cm vdiff 0 0.5", "ecore_n cm core_n vdiff 0 0.5",
        "xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd 0 bias_gen",
        "xctle core_p core_n din_p din_n ib_ctle1 ib_ctle2 en vdd 0 ctle",
        "cw_din_p din_p 0 30f", "cw_din_n din_n 0 30f",
        *clocks, *loads,
        f".tran {decks.TIME_STEP:.0e} {stop:.4e}",
        decks.waveform_output("ctle_transient.txt", probes)])
    _, cpu = decks.simulate(setup, "ctle_transient", body, ["ctle_transient.txt"])
    wave = spiceio.read_wrdata(setup.folder / "ctle_transient.txt", probes)

    time = np.arange(TRANSIENT_SETTLE * decks.UI, stop - decks.UI, FIT_STEP)
    measured = np.interp(time, wave["time"], wave["v(din_p)"] - wave["v(din_n)"])
    predicted = ctle.compress(parameters.curve(),
                              eye.rest_waveform(parameters.pulse_time(), parameters.pulse, bits, time))
    return ctle.fit_delay_gain(time, measured, predicted), cpu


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


def phase_table(setup, codes, name):
    """Rising-edge phase of each slicer's clock pin, modulo the clock period, at each code."""
    stop = TABLE_START + len(codes) * STEP_TIME
    body = "\n".join([
        setup.includes("clocking", "phase_interp", "sampler_bank", "clock_wires"), decks.supplies(), "ven en 0 {vdd}", decks.bench_clocks(),
        "xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd 0 bias_gen",
        "xclocking ck_i_p ck_i_n ck_q_p ck_q_n ib_ck_i ib_ck_q cki_p cki_n ckq_p ckq_n clk_ref vdd 0 clocking",
        decks.CLOCK_WIRES,
        decks.interpolator_instance(codes, [interpolator.q_code(code) for code in codes], TABLE_START, STEP_TIME),
        "vdin_p din_p 0 1.225", "vdin_n din_n 0 1.175",
        "xsampler din_p din_n pii_p pii_n piq_p piq_n en d0 d1 e0 e1 cki ckq vdd 0 sampler_bank",
        *[f"cload_{node} {node} 0 10f" for node in ("d0", "d1", "e0", "e1")],
        f".tran {decks.TIME_STEP:.0e} {stop:.4e}",
        decks.waveform_output(f"{name}.txt", decks.probe_names())])
    _, cpu = decks.simulate(setup, name, body, [f"{name}.txt"])
    wave = spiceio.read_wrdata(setup.folder / f"{name}.txt", decks.probe_names())
    table = {}
    for slicer, node in decks.SLICER_CLOCKS.items():
        edges = measure.crossings(wave["time"], wave[f"v({node})"] - setup.vdd / 2, direction=1)
        phases = {}
        for index, code in enumerate(codes):
            settled = TABLE_START + index * STEP_TIME + STEP_TIME / 2
            window = edges[(edges > settled) & (edges < settled + STEP_TIME / 2)]
            if len(window) == 0:
                raise decks.DeckError(f"slicer {slicer} saw no clock edge at code {code}")
            phases[code] = measure.circular_median(window, CLOCK_PERIOD)
        table[slicer] = phases
    return table, cpu


# ------------------------------------------------------------------------------
# Slicer aperture behind the clock pins
# ------------------------------------------------------------------------------

# Steps near D0 and D1 rise and those near E0 and E1 fall, so that the data
# toggles four times a cycle and every slicer sees the same polarity each time.
STEP_SIGNS = {"d0": 1, "e0": -1, "d1": 1, "e1": -1}


def aperture_offsets():
    return APERTURE_FROM + APERTURE_STEP * np.arange(APERTURE_COUNT)


def aperture_data(phases):
    """Differential data steps placed from each slicer's clock-pin phase, one cycle an offset."""
    offsets = aperture_offsets()
    steps = []
    for cycle, offset in enumerate(offsets):
        base = TABLE_START + cycle * CLOCK_PERIOD
        for slicer, sign in STEP_SIGNS.items():
            steps.append((base + phases[slicer] + offset, sign))
    steps.sort()
    level = -steps[0][1]
    points = [(0.0, level)]
    for time, sign in steps:
        points += [(time - APERTURE_EDGE / 2, level), (time + APERTURE_EDGE / 2, sign)]
        level = sign
    return points


def aperture_stop(phases):
    """End of the sweep run: the last decision is read half a period after its clock edge."""
    return TABLE_START + (APERTURE_COUNT - 1) * CLOCK_PERIOD + max(phases.values()) + CLOCK_PERIOD / 2 + APERTURE_READ


def measure_aperture(setup, phases):
    """Sampling instant of each slicer after its clock-pin crossing.

    Every cycle puts one small data step near each slicer's edge, the offset
    growing by APERTURE_STEP a cycle. A slicer reads the new level while the
    step comes before its sampling instant and the old one after it.
    """
    stop = aperture_stop(phases)
    points = aperture_data(phases)
    half = APERTURE_SWING / 4
    probes = decks.probe_names() + ["v(din_p)", "v(din_n)", *[f"v({slicer})" for slicer in decks.SLICER_CLOCKS]]
    body = "\n".join([
        setup.includes("clocking", "phase_interp", "sampler_bank", "clock_wires"), decks.supplies(), "ven en 0 {vdd}", decks.bench_clocks(),
        "xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd 0 bias_gen",
        "xclocking ck_i_p ck_i_n ck_q_p ck_q_n ib_ck_i ib_ck_q cki_p cki_n ckq_p ckq_n clk_ref vdd 0 clocking",
        decks.CLOCK_WIRES,
        decks.interpolator_instance([APERTURE_CODE], [interpolator.q_code(APERTURE_CODE)]),
        decks.pwl_lines("vstep_p", "step_p", points, decks.LINE_CM, half),
        decks.pwl_lines("vstep_n", "step_n", points, decks.LINE_CM, -half),
        f"rstep_p step_p din_p {DATA_SOURCE_R}", f"rstep_n step_n din_n {DATA_SOURCE_R}",
        "cw_din_p din_p 0 30f", "cw_din_n din_n 0 30f",
        "xsampler din_p din_n pii_p pii_n piq_p piq_n en d0 d1 e0 e1 cki ckq vdd 0 sampler_bank",
        *[f"cload_{node} {node} 0 10f" for node in ("d0", "d1", "e0", "e1")],
        f".tran {decks.TIME_STEP:.0e} {stop:.4e}",
        decks.waveform_output("aperture.txt", probes)])
    _, cpu = decks.simulate(setup, "aperture", body, ["aperture.txt"])
    wave = spiceio.read_wrdata(setup.folder / "aperture.txt", probes)
    return aperture_figures(wave, setup.vdd, phases), cpu


def aperture_figures(wave, vdd, phases):
    """Aperture of each slicer from a sweep run's waveform."""
    time = wave["time"]
    diff = wave["v(din_p)"] - wave["v(din_n)"]
    data_edges = measure.crossings(time, diff)
    result = {}
    for slicer, node in decks.SLICER_CLOCKS.items():
        clock = measure.crossings(time, wave[f"v({node})"] - vdd / 2, direction=1)
        offsets, after = [], []
        for cycle in range(APERTURE_COUNT):
            expected = TABLE_START + cycle * CLOCK_PERIOD + phases[slicer]
            edge = clock[np.abs(clock - expected) < CLOCK_PERIOD / 4]
            if len(edge) != 1:
                raise decks.DeckError(f"slicer {slicer} has {len(edge)} clock edges in aperture cycle {cycle}")
            near = data_edges[np.abs(data_edges - edge[0] - APERTURE_FROM - cycle * APERTURE_STEP) < 60e-12]
            if len(near) != 1:
                raise decks.DeckError(f"slicer {slicer} has {len(near)} data steps near its edge in aperture cycle {cycle}")
            decision = measure.sample(time, wave[f"v({slicer})"], [edge[0] + CLOCK_PERIOD / 2])[0] > vdd / 2
            offsets.append(near[0] - edge[0])
            after.append(decision == (STEP_SIGNS[slicer] > 0))
        result[slicer] = flip_point(np.array(offsets), np.array(after), slicer)
    return result


def flip_point(offsets, new_level, name):
    """Midpoint between the last step read as the new level and the first read as the old one.

    The steps must run early to late, and the slicer must read the new level
    for every step before the flip and the old level for every step after it.
    """
    if len(offsets) < 3 or np.any(np.diff(offsets) <= 0):
        raise decks.DeckError(f"slicer {name}: the aperture steps do not run early to late")
    flips = np.flatnonzero(new_level[:-1] != new_level[1:])
    if len(flips) != 1 or not new_level[0] or new_level[-1]:
        raise decks.DeckError(f"slicer {name}: decisions over the aperture sweep are not one clean flip ({new_level.astype(int).tolist()})")
    return float((offsets[flips[0]] + offsets[flips[0] + 1]) / 2)


# ------------------------------------------------------------------------------
# All blocks
# ------------------------------------------------------------------------------

def block_parameters(setup, trim):
    """Model parameters from this run's own block simulations at the set-up's corner,
    and the CPU seconds of each deck."""
    (frequency, impedance, ratio), input_cpu = input_impedance(setup, trim)
    (ctle_frequency, transfer, dc_input, dc_output), ctle_cpu = ctle_response(setup)
    table, table_cpu = phase_table(setup, TABLE_CODES, "model_table")
    phases = slice_tables(table)
    aperture, aperture_cpu = measure_aperture(setup, {slicer: table[slicer][APERTURE_CODE] for slicer in SLICERS})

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
               f"apertures from a sweep at code {APERTURE_CODE}", "slicer offsets zero"])
    parameters.with_pulse()

    # The transient's delay and gain are fitted against the uncorrected model.
    (delay, gain, before, after), transient_cpu = ctle_transient(setup, parameters)
    parameters.ctle_delay, parameters.ctle_gain = delay, gain
    parameters.notes.append(f"CTLE large-signal delay {delay * 1e12:.2f} ps and gain {gain:.4f} from a transient with "
                            f"clocked slicers, rms error {before * 1e3:.1f} mV before and {after * 1e3:.1f} mV after")
    parameters.with_pulse()
    return parameters.check(), {"input": input_cpu, "ctle": ctle_cpu, "ctle_transient": transient_cpu,
                                "table": table_cpu, "aperture": aperture_cpu}
