# ------------------------------------------------------------------------------
# pulse.py  Far-end pulse through channel, input and CTLE
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from bonedge import channel as board
from bonedge.measure import MeasurementError

ROOT    = Path(__file__).resolve().parent.parent.parent
NETLIST = ROOT / "channel" / "channel.spice"

# ------------------------------------------------------------------------------
# Far end and grid
# ------------------------------------------------------------------------------

UI          = 500e-12
SOURCE_R    = 50.0      # ohm per side
SWING       = 1.0       # V differential, open circuit, from a 0 to a 1
EDGE        = 100e-12   # 0 to 100 % ramp, centred on the bit boundary
STEP        = 2e-12
POINTS      = 1 << 17   # 262 ns, so the skin tail dies before it wraps
LEAD        = 2e-9      # the pulse is placed this late in the record, for its precursors
KEEP_BEFORE = 2 * UI    # kept ahead of the first sample above THRESHOLD
KEEP_AFTER  = 120 * UI  # kept after the peak
THRESHOLD   = 1e-4      # of the peak


# ------------------------------------------------------------------------------
# Committed channel netlist
# ------------------------------------------------------------------------------

def committed_channel(path=NETLIST):
    """The ladder of the committed channel netlist, read back into a Channel.

    Only the p side is read; the generator writes both sides alike.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    values = board.parse_values(text)
    common = re.search(r"(?m)^tline_cm\s.*\bz0=(\S+)", text)
    needed = ["rs1_p", "tline_p"]
    if common is None or any(name not in values for name in needed):
        raise MeasurementError(f"{path}: no channel ladder (rs1_p, tline_p and tline_cm are needed)")

    sections, nodes = [], []
    index = 0
    while f"rg{index}1_p" in values:
        branches, number = [], 1
        while f"rg{index}{number}_p" in values:
            branches.append((values[f"rg{index}{number}_p"], values[f"cg{index}{number}_p"]))
            number += 1
        nodes.append(branches)
        section = index + 1
        if f"rs{section}_p" in values:
            pairs, number = [], 1
            while f"rp{section}{number}_p" in values:
                pairs.append((values[f"rp{section}{number}_p"], values[f"lp{section}{number}_p"]))
                number += 1
            sections.append(pairs)
        index += 1
    if len(nodes) != len(sections) + 1 or not sections:
        raise MeasurementError(f"{path}: {len(sections)} series sections for {len(nodes)} shunt nodes")
    return board.Channel(section_r=values["rs1_p"], sections=sections, nodes=nodes,
                         delay=values["tline_p"], common_z=float(common[1]))


# ------------------------------------------------------------------------------
# Frequency-domain pieces
# ------------------------------------------------------------------------------

def grid(step=STEP, points=POINTS):
    return np.fft.rfftfreq(points, step)


def bit_spectrum(freq, lead=LEAD):
    """Open-circuit differential source for one bit slot, 1 UI at 50 % with EDGE ramps."""
    return (SWING * UI * np.sinc(freq * UI) * np.sinc(freq * EDGE)
            * np.exp(-2j * np.pi * freq * (lead + UI / 2)))


def reflection_coefficient(impedance, reference):
    impedance = np.asarray(impedance, dtype=complex)
    return (impedance - reference) / (impedance + reference)


def return_loss_db(impedance, reference=2 * SOURCE_R):
    """Return loss, held at 120 dB for a perfect match."""
    return -20 * np.log10(np.maximum(np.abs(reflection_coefficient(impedance, reference)), 1e-6))


def pad_transfer(freq, channel, input_impedance):
    """Differential pad voltage over differential open-circuit source voltage.

    Odd-mode half circuit: source V/2 behind SOURCE_R, the channel's ABCD,
    and half the differential input impedance as load.
    """
    (a, b), (c, d) = board.channel_abcd(np.asarray(freq, dtype=float), channel)
    load = np.asarray(input_impedance, dtype=complex) / 2
    return load / (a * load + b + SOURCE_R * (c * load + d))


# ------------------------------------------------------------------------------
# Measured responses on the FFT grid
# ------------------------------------------------------------------------------

def resample_transfer(freq, measured_freq, measured):
    """A measured transfer function on another frequency grid.

    Magnitude is interpolated in log-log and phase linearly. Below the first
    point the phase falls linearly to zero at DC, so the response stays real
    there; above the last point the magnitude follows the slope of the last
    decade and the phase the last group delay.
    """
    measured_freq = np.asarray(measured_freq, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if measured_freq.size < 4 or np.any(np.diff(measured_freq) <= 0) or measured_freq[0] <= 0:
        raise MeasurementError("a measured transfer needs at least 4 increasing positive frequencies")
    if not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise MeasurementError("a measured transfer holds a zero, NaN or infinity")
    log_f = np.log(measured_freq)
    log_m = np.log(np.abs(measured))
    phase = np.unwrap(np.angle(measured))
    low, high = measured_freq[0], measured_freq[-1]

    # Last decade
    tail = measured_freq >= high / 10
    slope = np.polyfit(log_f[tail], log_m[tail], 1)[0]
    delay = np.polyfit(measured_freq[tail], phase[tail], 1)[0]

    freq = np.asarray(freq, dtype=float)
    safe = np.maximum(freq, low)
    magnitude = np.exp(np.interp(np.log(safe), log_f, log_m))
    angle = np.interp(safe, measured_freq, phase)
    below, above = freq < low, freq > high
    angle[below] = phase[0] * freq[below] / low
    magnitude[above] = np.abs(measured[-1]) * (freq[above] / high) ** slope
    angle[above] = phase[-1] + delay * (freq[above] - high)
    return magnitude * np.exp(1j * angle)


def resample_impedance(freq, measured_freq, measured):
    """A measured input impedance on another grid, capacitive above the last point."""
    freq = np.asarray(freq, dtype=float)
    result = resample_transfer(freq, measured_freq, measured)
    high = float(measured_freq[-1])
    admittance = 1 / complex(measured[-1])
    conductance, capacitance = admittance.real, admittance.imag / (2 * np.pi * high)
    above = freq > high
    result[above] = 1 / (conductance + 2j * np.pi * freq[above] * capacitance)
    return result


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def slicer_transfer(freq, parameters, channel):
    """Slicer input over far-end source, small signal."""
    input_impedance = resample_impedance(freq, parameters.frequency, parameters.input_impedance)
    core = resample_transfer(freq, parameters.frequency, parameters.core_ratio)
    ctle = resample_transfer(freq, parameters.ctle_frequency, parameters.ctle_transfer)
    return pad_transfer(freq, channel, input_impedance) * core * ctle


def time_response(transfer, step=STEP, points=POINTS, lead=LEAD):
    """Response to one bit slot on absolute time: bit 0 is sent from 0 to UI."""
    freq = grid(step, points)
    if np.shape(transfer) != freq.shape:
        raise MeasurementError(f"transfer has {np.size(transfer)} points, the grid {freq.size}")
    values = np.fft.irfft(bit_spectrum(freq, lead) * transfer, points) / step
    return np.arange(points) * step - lead, values


def trimmed(time, values):
    """The part of a response worth superposing: from just before it rises to KEEP_AFTER past its peak."""
    peak = int(np.argmax(np.abs(values)))
    if not abs(values[peak]) > 0:
        raise MeasurementError("the pulse response is zero")
    risen = np.flatnonzero(np.abs(values) > THRESHOLD * abs(values[peak]))[0]
    first = max(0, int(np.searchsorted(time, time[risen] - KEEP_BEFORE)))
    last = min(len(time), int(np.searchsorted(time, time[peak] + KEEP_AFTER)))
    return time[first:last], values[first:last]


def core_pulse_response(parameters, channel=None):
    """The core nodes' linear 1-UI pulse response (CTLE input), on absolute time."""
    channel = channel or committed_channel()
    freq = grid()
    input_impedance = resample_impedance(freq, parameters.frequency, parameters.input_impedance)
    core = resample_transfer(freq, parameters.frequency, parameters.core_ratio)
    return trimmed(*time_response(pad_transfer(freq, channel, input_impedance) * core))


def pulse_response(parameters, channel=None):
    """The slicer input's linear 1-UI pulse response, on absolute time."""
    channel = channel or committed_channel()
    freq = grid()
    return trimmed(*time_response(slicer_transfer(freq, parameters, channel)))


def ideal_input_pulse(parameters, channel=None):
    """The same pulse with an ideal 100 ohm termination and no pad, for the reflection budget."""
    channel = channel or committed_channel()
    freq = grid()
    ctle = resample_transfer(freq, parameters.ctle_frequency, parameters.ctle_transfer)
    transfer = pad_transfer(freq, channel, np.full(freq.shape, 2 * SOURCE_R, dtype=complex)) * ctle
    return time_response(transfer)
