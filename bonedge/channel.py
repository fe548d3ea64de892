# ------------------------------------------------------------------------------
# channel.py  Coupled RLGC board channel generator
# ------------------------------------------------------------------------------

import argparse
import functools
import math
import pathlib
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from bonedge.measure import MeasurementError, crossings, sample, worst
from bonedge.spiceio import read_wrdata

# ------------------------------------------------------------------------------
# Board values
# ------------------------------------------------------------------------------

LENGTH         = 0.400      # m, trace
EPSILON_EFF    = 4.0        # stripline, both modes, at DIELECTRIC_AT
Z_ODD          = 50.0       # ohm, at DIELECTRIC_AT
Z_EVEN         = 62.0       # ohm, at DIELECTRIC_AT
R_DC           = 20.0       # ohm/m, each line
SKIN           = 1.22e-2    # ohm/(m sqrt(Hz)), roughness included
LOSS_TANGENT   = 0.022      # at DIELECTRIC_AT
DIELECTRIC_AT  = 1e9        # Hz
DEBYE_LOW      = 1e3        # Hz, lowest pole of the wideband Debye dielectric
DEBYE_HIGH     = 1e12       # Hz, highest pole

VIA_L          = 0.30e-9    # H, barrel
VIA_C          = 0.40e-12   # F, pad and antipad
CONNECTOR_L    = 1.20e-9    # H, each pin
CONNECTOR_K    = 0.20       # pin to pin
CONNECTOR_C    = 0.40e-12   # F, pin to ground
CONNECTOR_CM   = 0.05e-12   # F, pin to pin

REFERENCE      = 50.0       # ohm, each side
SECTIONS       = 2
LUMPED_SECTION = 0          # holds the lowest-corner pair
CORNERS        = (1e7, 1e8, 1e9, 4e9)   # Hz, starting corners of the loss pairs

# ------------------------------------------------------------------------------
# Pulse check
# ------------------------------------------------------------------------------

UNIT_INTERVAL  = 500e-12    # s
PULSE_WIDTH    = 500e-12    # s, at 50 %
PULSE_EDGE     = 60e-12     # s, 0 to 100 %
PULSE_START    = 200e-12    # s
PULSE_STEP     = 2e-12      # s
PULSE_POINTS   = 1 << 17    # 262 ns, so the skin tail has died before it wraps
PULSE_STOP     = 15e-9      # s, transient

LEAD_SPAN      = 2          # UI compared before the arrival
SPAN           = 20         # UI compared after the arrival
TAIL_START     = 3          # UI after the peak
PRECURSORS     = 2          # cursors checked before the main one
TIMING_LIMIT   = 10e-12     # s, 50 % crossing
PEAK_LIMIT     = 0.02       # of the peak
MAIN_LIMIT     = 0.03       # of the peak, any instant before the tail
CURSOR_LIMIT   = 0.01       # of the peak, each precursor
TAIL_LIMIT     = 0.005      # of the peak, any instant in the tail
TAIL_SUM_LIMIT = 0.02       # of the tail's own sum

FIT_STEP       = 10e-12     # s
FIT_POINTS     = 1 << 14
FIT_SPAN       = 40         # UI after the arrival
TAIL_WEIGHT    = 3.0
LOSS_WEIGHT    = 1.0        # per dB at 1 GHz, against a pulse error of the peak
BAND           = (1e9, 4e9) # Hz, loss held near the trace's
BAND_WEIGHT    = 0.1        # per dB

ROOT    = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.spice"
PLOT    = ROOT / "doc" / "plots" / "channel_loss.png"
LIGHT   = 299792458.0
DIGITS  = 4


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


# ------------------------------------------------------------------------------
# Distributed line
# ------------------------------------------------------------------------------

def velocity():
    return LIGHT / math.sqrt(EPSILON_EFF)


def line_delay():
    return LENGTH / velocity()


def line_matrices():
    """Per-metre inductance and capacitance matrices from the modal impedances."""
    v = velocity()
    self_l = (Z_EVEN + Z_ODD) / (2 * v)
    mutual_l = (Z_EVEN - Z_ODD) / (2 * v)
    ground_c = 1 / (Z_EVEN * v)
    mutual_c = (1 / Z_ODD - 1 / Z_EVEN) / (2 * v)
    return self_l, mutual_l, ground_c, mutual_c


def skin_impedance(freq):
    """R_DC at low frequency, SKIN * sqrt(f) * (1 + j) once the skin depth is small."""
    corner = R_DC ** 2 / (2 * SKIN ** 2)
    return R_DC * np.sqrt(1 + 1j * freq / corner)


def debye_shape(freq):
    return (np.log10((DEBYE_HIGH + 1j * freq) / (DEBYE_LOW + 1j * freq))
            / np.log10(DEBYE_HIGH / DEBYE_LOW))


# A loss tangent held constant over frequency is not causal: the trace's pulse
# then rises well before the earliest arrival and shows a precursor twice the
# real one. The wideband Debye (Djordjevic-Sarkar) form keeps EPSILON_EFF and
# LOSS_TANGENT at DIELECTRIC_AT and lets the permittivity fall with frequency
# as causality requires.
def permittivity(freq):
    """Complex relative permittivity, EPSILON_EFF (1 - j LOSS_TANGENT) at DIELECTRIC_AT."""
    at = debye_shape(DIELECTRIC_AT)
    spread = -EPSILON_EFF * LOSS_TANGENT / at.imag
    return EPSILON_EFF - spread * at.real + spread * debye_shape(np.asarray(freq, dtype=float))


# Written with sinh(gamma) / gamma so that DC, where the shunt admittance is
# zero, gives the plain series resistance.
def line_abcd(freq):
    """Odd-mode ABCD of the distributed trace."""
    omega = 2 * np.pi * freq
    v = velocity()
    series = skin_impedance(freq) + 1j * omega * Z_ODD / v
    c_odd = 1 / (Z_ODD * v)
    shunt = 1j * omega * c_odd * permittivity(freq) / EPSILON_EFF
    gamma = np.sqrt(series * shunt) * LENGTH
    with np.errstate(divide="ignore", invalid="ignore"):
        shape = np.where(gamma == 0, 1.0, np.sinh(gamma) / gamma)
    return np.array([[np.cosh(gamma), series * LENGTH * shape],
                     [shunt * LENGTH * shape, np.cosh(gamma)]])


# ------------------------------------------------------------------------------
# Two-port algebra
# ------------------------------------------------------------------------------

def series_abcd(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def shunt_abcd(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def delay_abcd(freq, z0, delay):
    phase = 2 * np.pi * freq * delay + 0j
    return np.array([[np.cos(phase), 1j * z0 * np.sin(phase)],
                     [1j * np.sin(phase) / z0, np.cos(phase)]])


def cascade(*blocks):
    total = blocks[0]
    for block in blocks[1:]:
        total = np.einsum("ijf,jkf->ikf", total, block)
    return total


def s21(abcd, z0=REFERENCE):
    (a, b), (c, d) = abcd
    return 2 / (a + b / z0 + c * z0 + d)


def s11(abcd, z0=REFERENCE):
    (a, b), (c, d) = abcd
    return (a + b / z0 - c * z0 - d) / (a + b / z0 + c * z0 + d)


# ------------------------------------------------------------------------------
# Vias, connector and whole trace
# ------------------------------------------------------------------------------

def via_blocks(freq):
    omega = 2j * np.pi * freq
    return [series_abcd(omega * VIA_L), shunt_abcd(omega * VIA_C)]


def connector_blocks(freq):
    """Odd mode: the pin coupling lowers L and the pin-to-pin C counts twice."""
    omega = 2j * np.pi * freq
    return [series_abcd(omega * CONNECTOR_L * (1 - CONNECTOR_K)),
            shunt_abcd(omega * (CONNECTOR_C + 2 * CONNECTOR_CM))]


def trace_abcd(freq):
    """Odd-mode half circuit of the distributed channel: via, trace, connector, via."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    return cascade(*via_blocks(freq), line_abcd(freq), *connector_blocks(freq),
                   *via_blocks(freq))


def trace_s21(freq):
    return s21(trace_abcd(freq))


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

@dataclass
class Channel:
    section_r: float          # ohm, DC part of each series branch
    sections: list            # (R, L) of the R||L pairs in each series branch
    nodes: list               # (R, C) of the R-C branches at each shunt node
    delay: float              # s, T lines
    common_z: float           # ohm, common-mode T line


def pair_impedance(freq, resistance, inductance):
    jwl = 2j * np.pi * freq * inductance
    return resistance * jwl / (resistance + jwl)


def branch_admittance(freq, resistance, capacitance):
    jwc = 2j * np.pi * freq * capacitance
    return jwc / (1 + resistance * jwc)


def ladder_abcd(freq, channel):
    def shunt(branches):
        return shunt_abcd(sum(branch_admittance(freq, r, c) for r, c in branches))

    blocks = [shunt(channel.nodes[0])]
    for pairs, branches in zip(channel.sections, channel.nodes[1:]):
        series = channel.section_r + sum(pair_impedance(freq, r, l) for r, l in pairs)
        blocks += [series_abcd(series), shunt(branches)]
    return cascade(*blocks)


def channel_abcd(freq, channel):
    """Odd-mode half circuit of the netlist: via, delay, ladder, connector, via."""
    return cascade(*via_blocks(freq), delay_abcd(freq, Z_ODD, channel.delay),
                   ladder_abcd(freq, channel), *connector_blocks(freq), *via_blocks(freq))


def differential_s21(freq, channel=None):
    channel = channel or design()
    return s21(channel_abcd(np.atleast_1d(np.asarray(freq, dtype=float)), channel))


def loss_db(freq, channel=None):
    return -20 * np.log10(np.abs(differential_s21(freq, channel)))


# With the delay taken out, the ladder's L and C are far too small to hide a
# series R or shunt G, and a plain RLGC split mismatches it by several dB.
# The loss is therefore shared equally between series and shunt branches
# (R / L = G / C, the distortionless condition), which leaves the attenuation
# R / 2Z0 + G Z0 / 2 as it was and the image impedance at Z_ODD.
#
# The lowest-corner pair acts only below about 100 MHz, where the ladder is
# electrically small, so it is placed once in the first section with its dual
# at the middle node instead of in every section.
def from_loss_branches(pair_r, corners, delay, exact=False):
    """Series R||L pairs per section and their shunt R-C duals per node."""
    keep = float if exact else rounded
    pairs = [(r, r / (2 * np.pi * corner)) for r, corner in zip(pair_r, corners)]
    lowest, spread = pairs[0], pairs[1:]

    def dual(r, l, share=1.0):
        return keep(Z_ODD ** 2 / (r * share)), keep(l * share / Z_ODD ** 2)

    lumped = (keep(lowest[0] * SECTIONS), keep(lowest[1] * SECTIONS))
    sections = [[(keep(r), keep(l)) for r, l in spread] for _ in range(SECTIONS)]
    sections[LUMPED_SECTION].insert(0, lumped)

    nodes = []
    for index in range(SECTIONS + 1):
        share = 0.5 if index in (0, SECTIONS) else 1.0
        nodes.append([dual(r, l, share) for r, l in spread])
    nodes[LUMPED_SECTION + 1].insert(0, dual(*lowest, SECTIONS))

    return Channel(section_r=keep(R_DC * LENGTH / SECTIONS), sections=sections,
                   nodes=nodes, delay=keep(delay), common_z=keep((Z_EVEN - Z_ODD) / 2))


# The fit is made on the pulse response rather than on S21, because a fit of
# log S21 spent its freedom above 1 GHz and left the tail 60 % too large. It
# starts LEAD_SPAN before the arrival so that the precursors are fitted with
# the rest. The tail after TAIL_START is weighted up, and the fit runs to twice
# the checked span to hold the slow skin tail that the lane sees over its
# 170 ns. The pulse has little energy above 2 GHz, so the loss at 1 GHz and,
# more loosely, over BAND is held to the trace's to keep the edges.
def fit_trace():
    """Fit the loss branches and the T line delay to the distributed trace's pulse."""
    freq = np.fft.rfftfreq(FIT_POINTS, FIT_STEP)
    time, target = pulse_response(trace_s21(freq), FIT_STEP, FIT_POINTS)
    peak = target.max()
    arrival = crossings(time, target, peak / 2, direction=1)[0]
    window = ((time >= arrival - LEAD_SPAN * UNIT_INTERVAL)
              & (time <= arrival + FIT_SPAN * UNIT_INTERVAL))
    tail = time[window] >= time[target.argmax()] + TAIL_START * UNIT_INTERVAL
    weight = np.where(tail, TAIL_WEIGHT, 1.0) / peak

    band = np.concatenate([[1e9], np.linspace(*BAND, 16)])
    band_weight = np.append(LOSS_WEIGHT, np.full(16, BAND_WEIGHT))
    target_loss = -20 * np.log10(np.abs(trace_s21(band)))
    count = len(CORNERS)

    def build(params, exact=True):
        return from_loss_branches(np.exp(params[:count]), np.exp(params[count:2 * count]),
                                  params[-1] * 1e-9, exact=exact)

    def residual(params):
        channel = build(params)
        _, pulse = pulse_response(differential_s21(freq, channel), FIT_STEP, FIT_POINTS)
        loss = (loss_db(band, channel) - target_loss) * band_weight
        return np.concatenate([(pulse - target)[window] * weight, loss])

    start = [math.log(30.0)] * count + [math.log(c) for c in CORNERS] + [line_delay() * 1e9]
    lower = [0.0] * count + [math.log(1e6)] * count + [0.5 * line_delay() * 1e9]
    upper = [math.log(1e4)] * count + [math.log(3e10)] * count + [line_delay() * 1e9]
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    return build(result.x, exact=False)


@functools.cache
def design():
    return fit_trace()


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def pulse_spectrum(freq, width=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_START):
    """Trapezoid of 50% width `width` and linear edges `edge`, rising at `start`."""
    centre = start + edge / 2 + width / 2
    return (width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_response(transfer, step=PULSE_STEP, points=PULSE_POINTS):
    """Differential output for a 1 V differential pulse behind 50 ohm per side.

    `transfer` is S21 at np.fft.rfftfreq(points, step).
    """
    spectrum = pulse_spectrum(np.fft.rfftfreq(points, step)) * transfer / 2
    return np.arange(points) * step, np.fft.irfft(spectrum, points) / step


def trace_pulse(step=PULSE_STEP, points=PULSE_POINTS):
    """Pulse response of the distributed trace with its vias and connector."""
    return pulse_response(trace_s21(np.fft.rfftfreq(points, step)), step, points)


def ladder_pulse(channel=None, step=PULSE_STEP, points=PULSE_POINTS):
    freq = np.fft.rfftfreq(points, step)
    return pulse_response(differential_s21(freq, channel), step, points)


# ------------------------------------------------------------------------------
# Pulse comparison
# ------------------------------------------------------------------------------

@dataclass
class PulseComparison:
    peak: float               # V, reference
    arrival: float            # s, reference's 50 % crossing
    shift: float              # s, 50 % crossing against the reference's
    peak_error: float         # of the reference peak
    main_error: float         # worst from LEAD_SPAN before the arrival to the tail, of the peak
    main_time: float          # s after the reference peak
    tail_error: float         # worst in the tail, of the peak
    tail_time: float          # s after the reference peak
    tail_sum_error: float     # of the reference tail's sum
    precursors: np.ndarray    # error at -PRECURSORS .. -1 UI from each main cursor, of the peak
    cursors: np.ndarray       # error at 1, 2, ... UI after each main cursor, of the peak
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def _worst(time, error, mask, peak_time):
    index, _ = worst(np.abs(error[mask]), "max")
    return float(error[mask][index]), float(time[mask][index] - peak_time)


def main_cursor(time, voltage):
    """Instant and value of a pulse's peak, from a parabola through the three samples around it."""
    index, value = worst(voltage, "max")
    if index == 0 or index == len(voltage) - 1:
        return float(time[index]), value
    before, after = voltage[index - 1], voltage[index + 1]
    curvature = before - 2 * value + after
    if not curvature < 0:
        return float(time[index]), value
    offset = 0.5 * (before - after) / curvature
    step = 0.5 * (time[index + 1] - time[index - 1])
    return float(time[index] + offset * step), float(value - 0.25 * (before - after) * offset)


def cursor_values(time, voltage, first, last):
    """Pulse at whole UIs from its own main cursor, cursors first .. last, of its main cursor."""
    instant, value = main_cursor(time, voltage)
    return sample(time, voltage, instant + UNIT_INTERVAL * np.arange(first, last + 1)) / value


# Each pulse is sampled at whole UIs from its own main cursor, as an eye
# centred on that pulse sees it, so a pure shift leaves the cursors alone and
# only the 50 % crossing check sees it.
def compare_pulse(time, voltage, reference_time, reference_voltage):
    """Pulse response against a reference from LEAD_SPAN before its arrival to SPAN after."""
    peak_index, peak = worst(reference_voltage, "max")
    if not peak > 0:
        raise MeasurementError(f"reference peak {peak:.6g} V is not positive")
    peak_time = float(reference_time[peak_index])
    arrival = crossings(reference_time, reference_voltage, peak / 2, direction=1)[0]
    start = arrival - LEAD_SPAN * UNIT_INTERVAL
    end = arrival + SPAN * UNIT_INTERVAL

    # Common grid
    reference_time = np.asarray(reference_time, dtype=float)
    if reference_time[0] > start or reference_time[-1] < end:
        raise MeasurementError(f"reference spans {reference_time[0]:.4g} to {reference_time[-1]:.4g} s, "
                               f"not the window's {start:.4g} to {end:.4g} s")
    sample(time, voltage, [start, end])
    inside = (reference_time >= start) & (reference_time <= end)
    grid = reference_time[inside]
    reference = np.asarray(reference_voltage, dtype=float)[inside]
    measured = sample(time, voltage, grid)
    error = (measured - reference) / peak

    # Timing and peak
    own_peak = measured.max()

    # An inverted pulse has no rise to time, so its shift is NaN and fails.
    rises = crossings(time, voltage, own_peak / 2, direction=1) if own_peak > 0 else []
    rises = [rise for rise in rises if rise >= arrival - UNIT_INTERVAL]
    shift = float(rises[0] - arrival) if rises else math.nan
    peak_error = float((own_peak - peak) / peak)

    # Main lobe and tail
    tail = grid >= peak_time + TAIL_START * UNIT_INTERVAL
    main_error, main_time = _worst(grid, error, ~tail, peak_time)
    tail_error, tail_time = _worst(grid, error, tail, peak_time)
    tail_sum_error = float(np.trapezoid(measured[tail] - reference[tail], grid[tail])
                           / abs(np.trapezoid(reference[tail], grid[tail])))

    # Cursors
    own_main, _ = main_cursor(grid, measured)
    reference_main, _ = main_cursor(grid, reference)
    count = int((end - peak_time) // UNIT_INTERVAL)
    offsets = UNIT_INTERVAL * np.concatenate([np.arange(-PRECURSORS, 0), np.arange(1, count + 1)])
    errors = (sample(time, voltage, own_main + offsets)
              - sample(reference_time, reference_voltage, reference_main + offsets)) / peak
    precursors, cursors = errors[:PRECURSORS], errors[PRECURSORS:]

    comparison = PulseComparison(peak, arrival, shift, peak_error, main_error, main_time,
                                 tail_error, tail_time, tail_sum_error, precursors, cursors)
    checks = [
        ("50 % crossing moved", abs(shift), TIMING_LIMIT, 1e12, "ps"),
        ("peak off", abs(peak_error), PEAK_LIMIT, 100, "%"),
        ("main lobe off", abs(main_error), MAIN_LIMIT, 100, "% of the peak"),
        ("tail off", abs(tail_error), TAIL_LIMIT, 100, "% of the peak"),
        ("tail sum off", abs(tail_sum_error), TAIL_SUM_LIMIT, 100, "%"),
    ]
    checks += [(f"cursor {number} off", abs(value), CURSOR_LIMIT, 100, "% of the peak")
               for number, value in zip(range(-PRECURSORS, 0), precursors)]
    for label, found, limit, scale, unit in checks:
        if not found <= limit:
            comparison.failures.append(
                f"{label} by {found * scale:.3g} {unit}, limit {limit * scale:.3g}")
    return comparison


# ------------------------------------------------------------------------------
# Pulse simulation
# ------------------------------------------------------------------------------

PULSE_DECK = """\
* channel pulse response
.include "{netlist}"
vsrc_p src_p 0 pulse(0 {high} {delay} {edge} {edge} {top} 1)
vsrc_n src_n 0 pulse(0 {low} {delay} {edge} {edge} {top} 1)
rsrc_p src_p in_p {reference}
rsrc_n src_n in_n {reference}
xchannel in_p in_n out_p out_n channel
rload_p out_p 0 {reference}
rload_n out_n 0 {reference}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
let diff = v(out_p) - v(out_n)
wrdata {data} diff
.endc
.end
"""


def simulate_pulse(netlist, folder):
    """ngspice pulse response of a channel netlist, as time and differential output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MeasurementError("ngspice is not on the path")
    folder = pathlib.Path(folder)
    deck, data = folder / "pulse.sp", folder / "pulse.txt"
    data.unlink(missing_ok=True)
    deck.write_text(PULSE_DECK.format(
        netlist=pathlib.Path(netlist).resolve(), data=data, high=0.5, low=-0.5,
        delay=f"{PULSE_START:g}", edge=f"{PULSE_EDGE:g}", top=f"{PULSE_WIDTH - PULSE_EDGE:g}",
        reference=f"{REFERENCE:g}", step=f"{PULSE_STEP:g}", stop=f"{PULSE_STOP:g}"))

    run = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True,
                         text=True, timeout=600)
    log = run.stdout + run.stderr
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed (exit {run.returncode}): "
                               + "; ".join(errors or log.splitlines()[-5:]))
    table = read_wrdata(data, ["diff"])
    return table["time"], table["diff"]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def value(number):
    return f"{number:.{DIGITS}g}"


def side_lines(side, channel):
    lines = [f"* {side} side",
             f"lvia1_{side} in_{side} via1_{side} {value(VIA_L)}",
             f"cvia1_{side} via1_{side} 0 {value(VIA_C)}",
             f"tline_{side} via1_{side} mode_near lad0_{side} mode_far "
             f"z0={value(Z_ODD)} td={value(channel.delay)} rel=10"]

    for index, branches in enumerate(channel.nodes):
        node = f"lad{index}_{side}"
        for number, (r, c) in enumerate(branches, 1):
            tap = f"g{index}{number}_{side}"
            lines.append(f"rg{index}{number}_{side} {node} {tap} {value(r)}")
            lines.append(f"cg{index}{number}_{side} {tap} 0 {value(c)}")
        if index == SECTIONS:
            break

        section = index + 1
        previous = f"s{section}0_{side}"
        lines.append(f"rs{section}_{side} {node} {previous} {value(channel.section_r)}")
        pairs = channel.sections[index]
        for number, (r, l) in enumerate(pairs, 1):
            following = (f"lad{section}_{side}" if number == len(pairs)
                         else f"s{section}{number}_{side}")
            lines.append(f"rp{section}{number}_{side} {previous} {following} {value(r)}")
            lines.append(f"lp{section}{number}_{side} {previous} {following} {value(l)}")
            previous = following

    lines += [f"lconn_{side} lad{SECTIONS}_{side} conn_{side} {value(CONNECTOR_L)}",
              f"cconn_{side} conn_{side} 0 {value(CONNECTOR_C)}",
              f"lvia2_{side} conn_{side} out_{side} {value(VIA_L)}",
              f"cvia2_{side} out_{side} 0 {value(VIA_C)}"]
    return lines


def netlist(channel=None):
    channel = channel or design()
    self_l, mutual_l, ground_c, mutual_c = line_matrices()
    rule = "* " + "-" * 78
    lines = [
        "* Generated by bonedge/channel.py (`python3 -m bonedge.channel`). Do not edit by hand.",
        rule,
        "* channel.spice  Differential board channel, coupled RLGC",
        rule,
        "*",
        f"* trace {LENGTH:.3f} m, L11 {self_l * 1e9:.1f} nH/m, L12 {mutual_l * 1e9:.1f} nH/m,"
        f" C1g {ground_c * 1e12:.1f} pF/m, C12 {mutual_c * 1e12:.1f} pF/m",
        f"* loss {loss_db(1e9, channel)[0]:.2f} dB at 1 GHz, {loss_db(0.0, channel)[0]:.2f} dB at DC,"
        f" 50 ohm per side",
        "* fitted to the pulse of the distributed trace (wideband Debye dielectric)",
        f"* from {LEAD_SPAN} UI before its 50 % crossing to {FIT_SPAN} UI after it",
        "*",
        "* The T lines hold the trace's delay and coupling in modal form: one",
        "* odd-mode line per side over a floating node, and the common-mode line",
        "* from that node to ground. The ladder behind them holds the skin and",
        "* dielectric loss with the delay taken out. Each shunt R-C branch is the",
        "* dual of a series R||L pair (R' = Z0^2 / R, C' = L / Z0^2), so the ladder",
        "* stays at the odd-mode impedance although its own L and C are small.",
        "* The delay is placed at the far end so that echoes between the receiver",
        "* pad and the channel pass through the lossy ladder twice.",
        "",
        ".subckt channel in_p in_n out_p out_n",
    ]
    lines += side_lines("p", channel)
    lines += side_lines("n", channel)
    lines += [
        "* common mode and coupling",
        f"tline_cm mode_near 0 mode_far 0 z0={value(channel.common_z)}"
        f" td={value(channel.delay)} rel=10",
        f"kconn lconn_p lconn_n {value(CONNECTOR_K)}",
        f"cconn_pn conn_p conn_n {value(CONNECTOR_CM)}",
        ".ends channel",
    ]
    return "\n".join(lines) + "\n"


def parse_values(text):
    """Element name to value, for checks of a committed netlist."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        name = fields[0].lower()
        if name[0] in "rlck":
            values[name] = float(fields[-1])
        elif name[0] == "t":
            values[name] = float(re.search(r"td=(\S+)", line).group(1))
    return values


def reactive_count(text):
    return sum(1 for name in parse_values(text) if name[0] in "lc")


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(path, channel):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.logspace(7, np.log10(4e9), 400)
    time, trace = trace_pulse()
    _, ladder = ladder_pulse(channel)
    arrival = crossings(time, trace, trace.max() / 2, direction=1)[0]
    shown = (time >= arrival - 2 * UNIT_INTERVAL) & (time <= arrival + SPAN * UNIT_INTERVAL)
    offset = (time[shown] - arrival) / UNIT_INTERVAL

    figure, (loss_axes, pulse_axes) = plt.subplots(2, 1, figsize=(6.4, 7.2), dpi=100)
    loss_axes.semilogx(freq / 1e9, -20 * np.log10(np.abs(trace_s21(freq))),
                       color="0.6", linestyle="--", label="distributed trace, vias, connector")
    loss_axes.semilogx(freq / 1e9, loss_db(freq, channel), color="C0", label="netlist")
    loss_axes.axvline(1.0, color="0.8", linewidth=0.8)
    loss_axes.set_xlabel("Frequency (GHz)")
    loss_axes.set_ylabel("Differential insertion loss (dB)")
    loss_axes.set_xlim(freq[0] / 1e9, freq[-1] / 1e9)
    loss_axes.invert_yaxis()
    loss_axes.grid(True, which="both", linewidth=0.3)
    loss_axes.legend(loc="lower left")

    pulse_axes.plot(offset, trace[shown] * 1e3, color="0.6", linestyle="--",
                    label="distributed trace, vias, connector")
    pulse_axes.plot(offset, ladder[shown] * 1e3, color="C0", label="netlist")
    pulse_axes.plot(offset, (ladder - trace)[shown] * 1e4, color="C3", linewidth=0.8,
                    label="difference x 10")
    pulse_axes.set_xlabel("Time after arrival (UI)")
    pulse_axes.set_ylabel("Pulse response, 1 V 500 ps (mV)")
    pulse_axes.set_xlim(offset[0], offset[-1])
    pulse_axes.grid(True, linewidth=0.3)
    pulse_axes.legend(loc="upper right")

    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def report(comparison):
    lines = [f"peak            {comparison.peak * 1e3:7.2f} mV, error {comparison.peak_error:+.2%}",
             f"50 % crossing   {comparison.shift * 1e12:+7.1f} ps",
             f"main lobe       {comparison.main_error:+.2%} of the peak at "
             f"{comparison.main_time / UNIT_INTERVAL:+.2f} UI",
             f"tail            {comparison.tail_error:+.2%} of the peak at "
             f"{comparison.tail_time / UNIT_INTERVAL:+.2f} UI",
             f"tail sum        {comparison.tail_sum_error:+.2%}",
             "cursor errors, % of the peak"]
    numbered = [*zip(range(-PRECURSORS, 0), comparison.precursors),
                *enumerate(comparison.cursors, 1)]
    for number, error in numbered:
        lines.append(f"  {number:+3d} UI       {error * 100:+7.3f}")
    lines.append("PASS" if comparison.passed else "FAIL: " + "; ".join(comparison.failures))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Write the channel netlist.")
    parser.add_argument("--plot", action="store_true", help="also write the loss plot")
    parser.add_argument("--output", type=pathlib.Path, default=NETLIST, help="netlist to write")
    parser.add_argument("--compare", action="store_true",
                        help="simulate the netlist's pulse and compare it with the trace's")
    args = parser.parse_args()
    output = args.output.resolve()

    channel = design()
    text = netlist(channel)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)

    freq = np.linspace(1e7, 4e9, 400)
    group = -np.gradient(np.unwrap(np.angle(differential_s21(freq, channel))),
                         2 * np.pi * freq)
    at_1g = np.argmin(np.abs(freq - 1e9))
    print(f"loss at 1 GHz   {loss_db(1e9, channel)[0]:7.3f} dB")
    print(f"loss at DC      {loss_db(0.0, channel)[0]:7.3f} dB")
    print(f"group delay     {group[at_1g] * 1e9:7.3f} ns at 1 GHz")
    print(f"T line delay    {channel.delay * 1e9:7.3f} ns")
    print(f"reactive parts  {reactive_count(text):7d}")
    print(f"wrote {output}")

    if args.plot:
        plot(PLOT, channel)
        print(f"wrote {PLOT.relative_to(ROOT)}")

    if args.compare:
        with tempfile.TemporaryDirectory() as folder:
            time, voltage = simulate_pulse(output, folder)
        trace = trace_pulse()
        comparison = compare_pulse(time, voltage, *trace)
        print(f"ngspice pulse of {output.name} against the distributed trace")
        print(report(comparison))
        print("cursors -2 .. +2, of each main cursor")
        for label, pulse in (("netlist", (time, voltage)), ("trace", trace)):
            values = " ".join(f"{value:+.4f}" for value in cursor_values(*pulse, -PRECURSORS, 2))
            print(f"  {label:8s}      {values}")
        if not comparison.passed:
            raise SystemExit(1)


if __name__ == "__main__":
    main()
