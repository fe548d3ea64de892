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

def _eye_run(time, values, instants, bits):
    """Levels of the ones and zeros at the instants, the crossings and the instants' spacing."""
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

    # Levels and crossings
    levels = sample(time, values, instants)
    edges = crossings(time, values)
    edges = edges[(edges >= instants[0]) & (edges <= instants[-1])]
    return levels[bits == 1], levels[bits == 0], edges, instants[0], unit_interval


def inner_eye(time, values, instants, bits):
    """Inner eye (height, width) at the sampling instants, classified by the known bits.

    The height is the lowest 1 minus the highest 0 and is negative for a closed
    eye. The width is the opening at zero around the sampling phase, with every
    crossing between the first and last instant folded into one unit interval.
    """
    return inner_eye_runs([(time, values, instants, bits)])


def inner_eye_runs(runs):
    """Inner eye (height, width) over several runs sampled on one grid phase.

    Each run is (time, values, instants, bits), as for inner_eye. The
    instants of every run must share the spacing and the phase within it,
    so that the levels and the folded crossings of all runs form one eye.
    """
    if isinstance(runs, (str, bytes)) or not runs:
        raise MeasurementError("no runs")
    ones, zeros, offsets, grid = [], [], [], None
    for number, run in enumerate(runs):
        try:
            high, low, edges, first, unit_interval = _eye_run(*run)
        except TypeError:
            raise MeasurementError(f"run {number}: expected (time, values, instants, bits)") from None
        if grid is None:
            grid = (first, unit_interval)
        else:
            slip = math.remainder(first - grid[0], grid[1])
            if abs(unit_interval - grid[1]) > 1e-4 * grid[1] or abs(slip) > 1e-3 * grid[1]:
                raise MeasurementError(f"run {number} is not sampled on the first run's grid")
        ones.append(high)
        zeros.append(low)
        position = (edges - first) / unit_interval
        offsets.append((position - np.floor(position)) * unit_interval)

    # Height
    ones, zeros = np.concatenate(ones), np.concatenate(zeros)
    if ones.size == 0 or zeros.size == 0:
        raise MeasurementError("bits hold only one class, so no eye can be read")
    height = float(ones.min() - zeros.max())

    # Width
    offsets = np.concatenate(offsets)
    if offsets.size == 0:
        raise MeasurementError("no zero crossing between the first and last instant")
    width = float(offsets.min() + grid[1] - offsets.max())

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

def _window(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop] and the window's length."""
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is empty or outside the waveform's "
            f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.interp(window_time, time, values)
    return float(np.sum(0.5 * (window_values[1:] + window_values[:-1]) * np.diff(window_time))), stop - start


def energy_per_bit(time, current, vdd, bit_rate, start, stop):
    """Supply energy per bit in joules over [start, stop].

    The current is the supply source's own branch current as ngspice writes it
    (i(vdd), negative while the source delivers power).
    """
    time, current = _waveform(time, current)
    vdd = _scalar(vdd, "vdd", positive=True)
    bit_rate = _scalar(bit_rate, "bit_rate", positive=True)

    # The sign is kept rather than folded, so charge that flows back into the
    # supply during the window is subtracted from what it delivered.
    charge, length = _window(time, current, start, stop)
    power = -vdd * charge / length
    if not power > 0.0:
        raise MeasurementError(
            f"mean delivered power is {power:.6g} W; pass i(vdd) with ngspice's sign "
            "(negative while delivering)")
    return power / bit_rate


def pin_power(time, source, pin, resistance, start, stop):
    """Mean power in watts delivered into a pin through a series source resistor.

    The current is (source - pin) / resistance and the power is the pin
    voltage times that current, averaged over [start, stop].
    """
    time, source = _waveform(time, source)
    _, pin = _waveform(time, pin)
    resistance = _scalar(resistance, "resistance", positive=True)
    energy, length = _window(time, pin * (source - pin) / resistance, start, stop)
    power = energy / length
    if not power > 0.0:
        raise MeasurementError(
            f"mean power into the pin is {power:.6g} W; the source and pin nodes may be swapped")
    return power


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


# ------------------------------------------------------------------------------
# Edge samples
# ------------------------------------------------------------------------------

def _edge_triples(before, edges, after):
    before = _bits(before, "before")
    edges = _bits(edges, "edges")
    after = _bits(after, "after")
    if not before.size == edges.size == after.size:
        raise MeasurementError(
            f"{before.size} bits before, {edges.size} edge samples and {after.size} bits after")
    return before, edges, after


def edge_check(before, edges, after):
    """Edge samples between two equal data bits, as (checked, wrong).

    edges[k] is sampled between the data bits before[k] and after[k]. Where
    those two are equal, the edge sample must equal them too.
    """
    before, edges, after = _edge_triples(before, edges, after)
    steady = before == after
    checked = int(np.count_nonzero(steady))
    if checked == 0:
        raise MeasurementError("no pair of equal data bits, so no edge sample can be checked")
    return checked, int(np.count_nonzero(steady & (edges != before)))


def alexander_votes(before, edges, after):
    """Early and late votes on every data transition, as (early, late).

    An edge sample equal to the earlier bit of a transition means the
    clock is early, and one equal to the later bit that it is late.
    """
    before, edges, after = _edge_triples(before, edges, after)
    transition = before != after
    if not np.any(transition):
        raise MeasurementError("no data transition, so no vote can be taken")
    early = int(np.count_nonzero(transition & (edges == before)))
    return early, int(np.count_nonzero(transition)) - early


def vote_imbalance(early, late):
    """Late minus early over their sum, from -1 (all early) to +1 (all late)."""
    early = _integer(early, "early", 0)
    late = _integer(late, "late", 0)
    if early + late == 0:
        raise MeasurementError("no votes")
    return (late - early) / (late + early)


# ------------------------------------------------------------------------------
# Latch timing
# ------------------------------------------------------------------------------

def latch_margins(time, data, enable, threshold, closing, start, stop):
    """Least setup and hold of a latch or flop input against its closing edges.

    Every crossing of the input within [start, stop] that has a closing edge
    before and after it is taken. Setup is the time from the change to the
    next closing edge, and hold the time from the previous closing edge to
    the change. closing is +1 for a rising enable edge and -1 for a falling one.
    """
    time, data = _waveform(time, data)
    _, enable = _waveform(time, enable)
    if closing not in (-1, 1):
        raise MeasurementError(f"closing must be -1 or +1, got {closing!r}")
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s is empty or outside the waveform")

    closes = crossings(time, enable, threshold, direction=closing)
    if closes.size < 2:
        raise MeasurementError(f"the enable has {closes.size} closing edges, so the latch never closes")
    changes = crossings(time, data, threshold)
    changes = changes[(changes >= start) & (changes <= stop)]
    following = np.searchsorted(closes, changes, side="right")
    framed = (following > 0) & (following < closes.size)
    if not np.any(framed):
        raise MeasurementError("the input never changes between two closing edges in the window")
    changes, following = changes[framed], following[framed]
    setup = float(np.min(closes[following] - changes))
    hold = float(np.min(changes - closes[following - 1]))
    return setup, hold


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def rms_difference(first, second):
    """Root-mean-square difference of two equally long sample sets."""
    first = _vector(first, "first")
    second = _vector(second, "second")
    if first.size != second.size:
        raise MeasurementError(f"{first.size} samples against {second.size}")
    return float(np.sqrt(np.mean((first - second) ** 2)))


def phase_error(instants, predicted, period):
    """Circular median phase of the instants less the predicted phase.

    The result is wrapped into [-period/2, period/2), so positive means the
    instants come later than predicted.
    """
    period = _scalar(period, "period", positive=True)
    predicted = _scalar(predicted, "predicted")
    error = circular_median(instants, period) - predicted
    return float(error - period * np.floor(error / period + 0.5))


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

def _run(run, number):
    try:
        received, first_slot, sent, (first, stop) = run
    except (TypeError, ValueError):
        raise MeasurementError(f"run {number}: expected (received, first_slot, sent, (first, stop))") from None
    received = _bits(received, f"run {number} received")
    sent = _bits(sent, f"run {number} sent")
    first_slot = _integer(first_slot, f"run {number} first_slot", 0)
    first = _integer(first, f"run {number} window start", 0)
    stop = _integer(stop, f"run {number} window stop", first + 1)
    if stop > sent.size:
        raise MeasurementError(f"run {number}: window ends at bit {stop} of {sent.size} sent")
    return received, first_slot, sent, first, stop


def compared_pairs(count, first_slot, latency, first, stop):
    """Indices (received, sent) of the received bits whose sent bit lies in [first, stop)."""
    received = np.arange(count)
    sent = first_slot + received - latency
    keep = (sent >= first) & (sent < stop)
    return received[keep], sent[keep]


def shared_latency(runs, max_latency):
    """One latency in bits for several runs, with the errors and bits compared over all of them.

    Each run is (received, first_slot, sent, (first, stop)). received[i] was
    captured in slot first_slot + i and is compared with sent[first_slot + i
    - latency] wherever that bit lies in [first, stop). The latency with the
    fewest errors over all runs wins, and a tie goes to the smaller latency.
    Returns (latency, errors, compared).
    """
    max_latency = _integer(max_latency, "max_latency", 0)
    if isinstance(runs, (str, bytes)) or not runs:
        raise MeasurementError("no runs")
    runs = [_run(run, number) for number, run in enumerate(runs)]

    best = None
    for latency in range(max_latency + 1):
        errors = compared = 0
        for received, first_slot, sent, first, stop in runs:
            kept, index = compared_pairs(received.size, first_slot, latency, first, stop)
            errors += int(np.count_nonzero(received[kept] != sent[index]))
            compared += kept.size
        if compared and (best is None or errors < best[1]):
            best = (latency, errors, compared)
    if best is None or best[2] < 2 * max_latency:
        raise MeasurementError(
            f"only {0 if best is None else best[2]} bits can be compared, "
            f"at least {2 * max_latency} are needed for a latency search up to {max_latency}")
    return best


def distinct_count(groups):
    """Number of indices over all groups, failing if any index is in two groups or twice in one."""
    if isinstance(groups, (str, bytes)) or not groups:
        raise MeasurementError("no index groups")
    indices = []
    for group in groups:
        group = np.asarray(group)
        if group.size and (group.ndim != 1 or not np.issubdtype(group.dtype, np.integer)):
            raise MeasurementError("index groups must be 1-D integer sequences")
        indices.append(group.astype(np.int64))
    every = np.concatenate(indices)
    unique, counts = np.unique(every, return_counts=True)
    if np.any(counts > 1):
        raise MeasurementError(f"{int(np.count_nonzero(counts > 1))} indices are counted twice, the first {int(unique[counts > 1][0])}")
    return int(every.size)
