# ------------------------------------------------------------------------------
# eye.py  Peak-distortion and PRBS eyes, voltage and timing budgets
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from bonedge import measure
from bonedge.measure import MeasurementError

from . import ctle, pulse
from .parameters import CLOCK_PERIOD, SLICERS

UI             = pulse.UI
PHASE_STEP     = 1e-12
OFFSET_ASSUMED = 20e-3   # V, the specification's worst untrimmed slicer offset of 32 samples


def levels(bits):
    return 2.0 * np.asarray(bits, dtype=float) - 1.0


# ------------------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------------------

def linear_waveform(pulse_time, pulse_values, bits, time, settled=None):
    """b_0 s + sum_i (b_i - b_0) p(t - i UI), b = +1 or -1, bit 0 sent from t = 0.

    The far end holds bit 0's level for ever before bit 0 and the last bit's
    level after the last, as the lane's far end does around its PWL. `settled`
    is the response s to a unit level held for ever, the stored pulse's area
    over one UI when not given.
    """
    pulse_time = np.asarray(pulse_time, dtype=float)
    pulse_values = np.asarray(pulse_values, dtype=float)
    symbols = levels(measure._bits(bits, "bits"))
    time = np.atleast_1d(np.asarray(time, dtype=float))
    if not np.all(np.isfinite(time)):
        raise MeasurementError("time holds NaN or infinity")
    if settled is None:
        settled = np.sum(pulse_values) * pulse_time_step(pulse_time) / UI
    start, span = pulse_time[0], pulse_time[-1] - pulse_time[0]
    taps = int(np.ceil(span / UI)) + 1

    newest = np.floor((time - start) / UI).astype(np.int64)
    index = newest[:, None] - np.arange(taps)[None, :]
    delay = time[:, None] - index * UI
    weight = np.interp(delay, pulse_time, pulse_values, left=0.0, right=0.0)
    change = np.where(index >= 0, symbols[np.clip(index, 0, symbols.size - 1)] - symbols[0], 0.0)

    # The level held before bit 0 enters at its settled value and is then
    # moved by the steps from bit 0 on. Summing the held bits through a pulse
    # cut off after its stored span instead drops the rest of its tail, which
    # the lane's operating point holds in full.
    return symbols[0] * settled + np.sum(weight * change, axis=1)


def rest_waveform(pulse_time, pulse_values, bits, time):
    """sum_i b_i p(t - i UI) for a line at rest (0 V differential) before bit 0.

    A bit of each sign is put one UI ahead and the two held-level waveforms
    are averaged, so the held level cancels.
    """
    shifted = np.asarray(time, dtype=float) + UI
    bits = measure._bits(bits, "bits")
    return sum(linear_waveform(pulse_time, pulse_values, np.concatenate(([level], bits)).astype(np.uint8), shifted)
               for level in (0, 1)) / 2


def sample_uniform(values, start, step, time):
    """Linear interpolation of samples on a uniform grid, zero outside it."""
    position = (np.asarray(time, dtype=float) - start) / step
    index = np.floor(position).astype(np.int64)
    inside = (index >= 0) & (index < values.size - 1)
    index = np.where(inside, index, 0)
    fraction = position - index
    return np.where(inside, values[index] * (1 - fraction) + values[index + 1] * fraction, 0.0)


def pulse_time_step(pulse_time):
    return (pulse_time[-1] - pulse_time[0]) / (len(pulse_time) - 1)


def settled_level(parameters, channel=None):
    """Slicer input for a unit far-end level held for ever, from the transfer at DC."""
    transfer = pulse.slicer_transfer(np.zeros(1), parameters, channel or pulse.committed_channel())
    return float(pulse.SWING * transfer[0].real)


def waveform(parameters, bits, time):
    """The model's differential slicer input at absolute times for the far end's bits."""
    linear = linear_waveform(parameters.pulse_time(), parameters.pulse, bits, time,
                             settled_level(parameters))
    return ctle.compress(parameters.curve(), linear)


# ------------------------------------------------------------------------------
# Peak distortion
# ------------------------------------------------------------------------------

def peak_time(pulse_time, pulse_values):
    return float(pulse_time[int(np.argmax(pulse_values))])


def cursors(pulse_time, pulse_values, instant):
    """Pulse sampled at instant + k UI over the stored span; returns (values, main index)."""
    first = -int(np.floor((instant - pulse_time[0]) / UI))
    last = int(np.floor((pulse_time[-1] - instant) / UI))
    k = np.arange(first, last + 1)
    return np.interp(instant + k * UI, pulse_time, pulse_values), int(-first)


def worst_levels(values, main):
    """Lowest 1 and highest 0 over every pattern, linear: h0 - sum|hk| and its negative."""
    values = np.asarray(values, dtype=float)
    others = np.sum(np.abs(values)) - abs(values[main])
    return values[main] - others, -values[main] + others


def peak_distortion_height(values, main, curve=None):
    one, zero = worst_levels(values, main)
    if curve is not None:
        one, zero = ctle.compress(curve, np.array([one, zero]))
    return float(one - zero)


@dataclass
class PeakDistortionEye:
    phases: np.ndarray      # s, sampling instant of bit 0 against the pulse peak
    heights: np.ndarray     # V
    centre: float           # s, middle of the open phases around the best one
    opening: tuple          # s, first and last open phase
    peak: float             # s, absolute time of the pulse peak

    @property
    def width(self):
        return self.opening[1] - self.opening[0]

    def height_at(self, phase):
        return float(np.interp(phase, self.phases, self.heights))


def peak_distortion_eye(pulse_time, pulse_values, curve=None, step=PHASE_STEP):
    """Worst-case inner eye against sampling phase, one UI either side of the pulse peak."""
    peak = peak_time(pulse_time, pulse_values)
    phases = np.arange(-UI, UI + step / 2, step)
    heights = np.array([peak_distortion_height(*cursors(pulse_time, pulse_values, peak + phase), curve)
                        for phase in phases])
    best = int(np.argmax(heights))

    # A closed eye has no width; its centre is the least closed phase.
    if heights[best] <= 0:
        return PeakDistortionEye(phases, heights, float(phases[best]), (float(phases[best]),) * 2, peak)
    low = best
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    high = best
    while high < phases.size - 1 and heights[high + 1] > 0:
        high += 1
    if low == 0 or high == phases.size - 1:
        raise MeasurementError("the peak-distortion eye is open over two unit intervals, so the pulse is garbled")

    # Edges interpolated to zero height
    first = np.interp(0.0, [heights[low - 1], heights[low]], [phases[low - 1], phases[low]])
    last = np.interp(0.0, [heights[high + 1], heights[high]], [phases[high + 1], phases[high]])
    return PeakDistortionEye(phases, heights, (first + last) / 2, (first, last), peak)


def phase_of(instant, eye):
    """Sampling instant folded to a phase against the pulse peak, nearest the eye centre."""
    offset = instant - eye.peak - eye.centre
    return eye.centre + offset - UI * np.round(offset / UI)


# ------------------------------------------------------------------------------
# Like-for-like PRBS eye
# ------------------------------------------------------------------------------

def prbs_eye_height(parameters, bits, instants, slots):
    """Inner eye height of the model's waveform at the given instants.

    slots[j] is the index of the bit sampled at instants[j]; the lowest 1
    minus the highest 0, negative when closed.
    """
    bits = measure._bits(bits, "bits")
    slots = np.asarray(slots, dtype=np.int64)
    values = waveform(parameters, bits, instants)
    known = bits[slots]
    if np.all(known == 1) or np.all(known == 0):
        raise MeasurementError("the sampled bits hold only one class")
    return float(values[known == 1].min() - values[known == 0].max())


def superposed_eye_height(pulse_time, pulse_values, bits, phase, settle):
    """Linear PRBS eye at one phase against the peak, for the comparison of methods."""
    peak = peak_time(pulse_time, pulse_values)
    slots = np.arange(settle, len(bits))
    instants = peak + phase + slots * UI
    values = linear_waveform(pulse_time, pulse_values, bits, instants)
    known = np.asarray(bits)[slots]
    return float(values[known == 1].min() - values[known == 0].max())


# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

def reflection_sum(measured, ideal, instant):
    """Peak distortion of the difference between two pulses on one time grid, main cursor left out."""
    time, values = measured
    difference = values - np.interp(time, *ideal)
    near, main = cursors(time, difference, instant)
    return float(np.sum(np.abs(near)) - abs(near[main]))


def spacings(parameters, code_i, code_q):
    """Four sampling spacings D0 to E0 to D1 to E1 to D0, s, at the codes of each slice."""
    code = {"d0": code_i, "d1": code_i, "e0": code_q, "e1": code_q}
    instant = {slicer: parameters.sampling_phase(slicer, code[slicer]) for slicer in SLICERS}
    order = ["d0", "e0", "d1", "e1", "d0"]
    return [float(np.mod(instant[b] - instant[a], CLOCK_PERIOD)) for a, b in zip(order, order[1:])]


def skew(parameters, code_i, code_q):
    """Worst deviation of the four spacings from a quarter period, s."""
    return max(abs(spacing - CLOCK_PERIOD / 4) for spacing in spacings(parameters, code_i, code_q))
