# ------------------------------------------------------------------------------
# measure.py  Eye, alignment and energy measurements on waveforms
# ------------------------------------------------------------------------------

import math
import operator

import numpy as np


class MeasurementError(ValueError):
    """A measurement input is missing, empty, garbled, non-finite or out of range."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(data, label):
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{label}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{label}: expected a 1-D sequence, got shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{label}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{label}: contains NaN or infinity")
    return array


def _scalar(value, label, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{label}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{label}: not finite ({value!r})")
    if positive and number <= 0.0:
        raise MeasurementError(f"{label}: must be positive, got {number!r}")
    return number


def _integer(value, label, minimum):
    if isinstance(value, bool):
        raise MeasurementError(f"{label}: expected an integer, got {value!r}")
    try:
        number = operator.index(value)
    except TypeError:
        raise MeasurementError(f"{label}: expected an integer, got {value!r}") from None
    if number < minimum:
        raise MeasurementError(f"{label}: must be at least {minimum}, got {number}")
    return number


def _bits(data, label):
    array = _vector(data, label)
    if not np.all((array == 0.0) | (array == 1.0)):
        raise MeasurementError(f"{label}: bits must be 0 or 1")
    return array.astype(np.uint8)


def _waveform(time, values):
    time = _vector(time, "time")
    values = _vector(values, "values")
    if time.size != values.size:
        raise MeasurementError(f"time has {time.size} points but values has {values.size}")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least 2 points")
    if not np.all(np.diff(time) > 0.0):
        raise MeasurementError("time is not strictly increasing")
    return time, values


# ------------------------------------------------------------------------------
# Sampling and crossings
# ------------------------------------------------------------------------------

def sample(time, values, instants):
    """Values linearly interpolated at the instants."""
    time, values = _waveform(time, values)
    instants = _vector(instants, "instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError(
            f"instants span {instants.min():.6g} to {instants.max():.6g} s, "
            f"outside the waveform's {time[0]:.6g} to {time[-1]:.6g} s")
    return np.interp(instants, time, values)


def crossings(time, values, threshold=0.0, direction=0):
    """Times at which the waveform crosses the threshold, rising (+1), falling (-1) or both (0)."""
    time, values = _waveform(time, values)
    threshold = _scalar(threshold, "threshold")
    if direction not in (-1, 0, 1):
        raise MeasurementError(f"direction must be -1, 0 or +1, got {direction!r}")

    # A sample exactly on the threshold counts as above it, so a waveform that
    # only touches the threshold from below gives one rise and one fall.
    offset = values - threshold
    above = offset >= 0.0
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == 1:
        chosen = rising
    elif direction == -1:
        chosen = falling
    else:
        chosen = rising | falling

    index = np.flatnonzero(chosen)
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def circular_median(times, period):
    """Median phase of the times modulo the period, in [0, period)."""
    period = _scalar(period, "period", positive=True)
    phases = np.sort(np.mod(_vector(times, "times"), period))

    # Cut the circle in the middle of the widest empty arc so a cluster that
    # straddles the wrap is kept in one piece.
    gaps = np.diff(np.append(phases, phases[0] + period))
    widest = int(np.argmax(gaps))
    cut = phases[widest] + 0.5 * gaps[widest]
    rotated = np.mod(phases - cut, period)

    median = math.fmod(float(np.median(rotated)) + cut, period)
    if median < 0.0:
        median += period
    if median >= period:
        median -= period
    return median


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def inner_eye(time, values, instants, bits):
    """Inner eye (height, width) at the sampling instants, classified by the known bits.

    The height is the lowest 1 minus the highest 0 and is negative for a closed
    eye. The width is the opening at zero around the sampling phase, with every
    crossing between the first and last instant folded into one unit interval.
    """
    time, values = _waveform(time, values)
    instants = _vector(instants, "instants")
    bits = _bits(bits, "bits")
    if bits.size != instants.size:
        raise MeasurementError(f"{bits.size} bits for {instants.size} instants")
    if instants.size < 2:
        raise MeasurementError("at least 2 instants are needed to set the unit interval")

    # Instants
    spacing = np.diff(instants)
    unit_interval = (instants[-1] - instants[0]) / (instants.size - 1)
    if unit_interval <= 0.0 or np.max(np.abs(spacing - unit_interval)) > 1e-4 * unit_interval:
        raise MeasurementError("instants are not equally spaced and increasing")

    # Height
    levels = sample(time, values, instants)
    ones = levels[bits == 1]
    zeros = levels[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError("bits hold only one class, so no eye can be read")
    height = float(ones.min() - zeros.max())

    # Width
    edges = crossings(time, values)
    edges = edges[(edges >= instants[0]) & (edges <= instants[-1])]
    if edges.size == 0:
        raise MeasurementError("no zero crossing between the first and last instant")
    position = (edges - instants[0]) / unit_interval
    offsets = (position - np.floor(position)) * unit_interval
    width = float(offsets.min() + unit_interval - offsets.max())

    return height, width


# ------------------------------------------------------------------------------
# Bit streams
# ------------------------------------------------------------------------------

def align(received, sent, max_lag):
    """Lag in bits of the received stream behind the sent one, with its error count.

    Returns (lag, errors, compared). The lag with the fewest errors wins, and a
    tie goes to the smaller lag.
    """
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    max_lag = _integer(max_lag, "max_lag", 0)

    shortest = min(received.size - max_lag, sent.size)
    if shortest < max(1, 2 * max_lag):
        raise MeasurementError(
            f"only {max(shortest, 0)} bits can be compared at a lag of {max_lag}, "
            f"at least {max(1, 2 * max_lag)} are needed")

    best = None
    for lag in range(max_lag + 1):
        compared = min(received.size - lag, sent.size)
        errors = int(np.count_nonzero(received[lag:lag + compared] != sent[:compared]))
        if best is None or errors < best[1]:
            best = (lag, errors, compared)
    return best


def serialise_words(words, width):
    """Flat bit array from words, bit 0 of each word first in time."""
    width = _integer(width, "width", 1)
    if isinstance(words, (str, bytes)):
        raise MeasurementError("words must be a sequence of integers")
    try:
        words = [_integer(word, "word", 0) for word in words]
    except TypeError:
        raise MeasurementError("words must be a sequence of integers") from None
    if not words:
        raise MeasurementError("words: empty")
    for word in words:
        if word >> width:
            raise MeasurementError(f"word {word:#x} does not fit in {width} bits")

    bits = np.empty((len(words), width), dtype=np.uint8)
    for row, word in enumerate(words):
        for position in range(width):
            bits[row, position] = (word >> position) & 1
    return bits.reshape(-1)


# ------------------------------------------------------------------------------
# Energy and worst case
# ------------------------------------------------------------------------------

def energy_per_bit(time, current, vdd, bit_rate, start, stop):
    """Supply energy per bit in joules over [start, stop].

    The current is the supply source's own branch current as ngspice writes it
    (i(vdd), negative while the source delivers power).
    """
    time, current = _waveform(time, current)
    vdd = _scalar(vdd, "vdd", positive=True)
    bit_rate = _scalar(bit_rate, "bit_rate", positive=True)
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is empty or outside the waveform's "
            f"{time[0]:.6g} to {time[-1]:.6g} s")

    # Window
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.interp(window_time, time, current)

    # The sign is kept rather than folded, so charge that flows back into the
    # supply during the window is subtracted from what it delivered.
    delivered = -np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    power = vdd * delivered / (stop - start)
    if not power > 0.0:
        raise MeasurementError(
            f"mean delivered power is {power:.6g} W; pass i(vdd) with ngspice's sign "
            "(negative while delivering)")
    return power / bit_rate


def worst(values, pick):
    """Index and value of the largest ('max') or smallest ('min') entry."""
    values = _vector(values, "values")
    if pick == "max":
        index = int(np.argmax(values))
    elif pick == "min":
        index = int(np.argmin(values))
    else:
        raise MeasurementError(f"pick must be 'max' or 'min', got {pick!r}")
    return index, float(values[index])
