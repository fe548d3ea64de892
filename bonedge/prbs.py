# ------------------------------------------------------------------------------
# prbs.py  PRBS7 and PRBS31 patterns and NRZ PWL stimulus
# ------------------------------------------------------------------------------

import numpy as np

from bonedge.measure import MeasurementError, _bits, _integer, _scalar


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

def _fibonacci(count, length, tap, seed):
    """Bits of s[n] = s[n - length] XOR s[n - tap], continuing from the seed.

    Bit length-1 of the seed is the oldest bit of the starting state and bit 0
    the newest, so the first bit returned is seed bit length-1 XOR seed bit tap-1.
    """
    count = _integer(count, "count", 1)
    seed = _integer(seed, "seed", 1)
    if seed >> length:
        raise MeasurementError(f"seed must be a non-zero {length}-bit state, got {seed:#x}")

    stream = np.empty(length + count, dtype=np.uint8)
    for position in range(length):
        stream[position] = (seed >> (length - 1 - position)) & 1

    # Each block of tap bits depends only on bits already written.
    for first in range(length, length + count, tap):
        last = min(first + tap, length + count)
        stream[first:last] = stream[first - length:last - length] ^ stream[first - tap:last - tap]
    return stream[length:].copy()


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits as a uint8 array of 0 and 1, period 127."""
    return _fibonacci(count, 7, 6, seed)


def prbs31(count, seed=0x7FFFFFFF):
    """PRBS31 (x^31 + x^28 + 1) bits as a uint8 array of 0 and 1."""
    return _fibonacci(count, 31, 28, seed)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pwl_differential(bits, bit_time, rise_time, amplitude, start=0.0):
    """NRZ differential PWL points, +amplitude/2 for a 1 and -amplitude/2 for a 0.

    Every edge is linear over rise_time (0 to 100%) and centred on its bit
    boundary. Points are placed only where the value changes.
    """
    high = 0.5 * _scalar(amplitude, "amplitude", positive=True)
    levels = np.where(_bits(bits, "bits") == 1, high, -high)
    bit_time = _scalar(bit_time, "bit_time", positive=True)
    rise_time = _scalar(rise_time, "rise_time", positive=True)
    start = _scalar(start, "start")
    if start < 0.0:
        raise MeasurementError(f"start must not be negative, got {start!r}")

    # An edge as long as the bit would put two points at the same time.
    if rise_time >= bit_time:
        raise MeasurementError(
            f"rise_time must be shorter than bit_time, got {rise_time!r} and {bit_time!r}")

    points = [(start, float(levels[0]))]
    for index in range(1, levels.size):
        if levels[index] != levels[index - 1]:
            boundary = start + index * bit_time
            points.append((boundary - 0.5 * rise_time, float(levels[index - 1])))
            points.append((boundary + 0.5 * rise_time, float(levels[index])))
    points.append((start + levels.size * bit_time, float(levels[-1])))
    return points
