# ------------------------------------------------------------------------------
# ctle.py  CTLE small-signal design and large-signal compression
# ------------------------------------------------------------------------------

import numpy as np

from bonedge.measure import MeasurementError

# ------------------------------------------------------------------------------
# Design values of one stage
# ------------------------------------------------------------------------------

# Zero from the degeneration capacitors, pole where they short the degeneration
# resistor, and the load pole into the next stage. Two stages of these give
# -1.0 dB at DC, 12.4 dB at 1 GHz and the peak at 1.03 GHz, against -1.0,
# 12.0 and 1.03 of the ctle bench at tt.
STAGE_GAIN_DB = -0.49
STAGE_ZERO    = 130e6
STAGE_POLE    = 300e6
STAGE_LOAD    = 4.0e9
STAGES        = 2


def design_transfer(freq):
    jf = 1j * np.asarray(freq, dtype=float)
    stage = 10 ** (STAGE_GAIN_DB / 20) * (1 + jf / STAGE_ZERO) / ((1 + jf / STAGE_POLE) * (1 + jf / STAGE_LOAD))
    return stage ** STAGES


# ------------------------------------------------------------------------------
# Large-signal transfer
# ------------------------------------------------------------------------------

def slope_at_zero(dc_input, dc_output):
    """Small-signal slope of a DC sweep at zero input, a centred difference.

    The span either side is the distance to the nearer of the closest points
    below and above zero, and the output is interpolated at both ends, so on a
    sweep symmetric about zero the square-law part of the curve cancels.
    """
    dc_input, dc_output = _sweep(dc_input, dc_output)

    # The simulator's sweep lands beside zero rather than on it (8.9e-16 V in
    # the CTLE deck at tt), and such a point would shrink the span to nothing,
    # so it is not taken as an end.
    away = np.abs(dc_input) > 1e-3 * float(np.median(np.diff(dc_input)))
    below, above = dc_input[away & (dc_input < 0)], dc_input[away & (dc_input > 0)]
    if below.size == 0 or above.size == 0:
        raise MeasurementError("the DC sweep does not span zero input")
    span = min(-below[-1], above[0])
    ends = np.interp([-span, span], dc_input, dc_output)
    return float((ends[1] - ends[0]) / (2 * span))


def compression_curve(dc_input, dc_output, gain_low):
    """Compressed slicer input against linear slicer input.

    The DC sweep F(u) is scaled by gain_low / F'(0) so that its slope at zero
    equals the AC gain at low frequency, and its offset at zero is removed.
    A linear waveform x then becomes F(x / gain_low) scaled the same way, so
    small signals pass unchanged and large ones compress as the DC sweep does.
    """
    dc_input, dc_output = _sweep(dc_input, dc_output)
    gain_low = float(gain_low)
    if not gain_low > 0:
        raise MeasurementError(f"the low-frequency gain must be positive, got {gain_low!r}")
    slope = slope_at_zero(dc_input, dc_output)
    if not slope > 0:
        raise MeasurementError(f"the DC sweep's slope at zero is {slope:.4g}, not positive")
    offset = float(np.interp(0.0, dc_input, dc_output))
    output = (dc_output - offset) * gain_low / slope
    if np.any(np.diff(output) <= 0):
        raise MeasurementError("the DC sweep is not monotonic, so it cannot map a waveform")
    return dc_input * gain_low, output


def compress(curve, linear):
    """Apply a compression curve; beyond its ends the end slopes continue."""
    linear_axis, output = curve
    values = np.interp(linear, linear_axis, output)
    low_slope = (output[1] - output[0]) / (linear_axis[1] - linear_axis[0])
    high_slope = (output[-1] - output[-2]) / (linear_axis[-1] - linear_axis[-2])
    values = np.where(linear < linear_axis[0], output[0] + (linear - linear_axis[0]) * low_slope, values)
    return np.where(linear > linear_axis[-1], output[-1] + (linear - linear_axis[-1]) * high_slope, values)


def compression_db(curve, level):
    """Loss of a level against the linear extrapolation, dB (positive is compression)."""
    return float(20 * np.log10(abs(level) / abs(compress(curve, np.array([level]))[0])))


def _sweep(dc_input, dc_output):
    dc_input = np.asarray(dc_input, dtype=float)
    dc_output = np.asarray(dc_output, dtype=float)
    if dc_input.ndim != 1 or dc_input.shape != dc_output.shape or dc_input.size < 3:
        raise MeasurementError("a DC sweep needs matching input and output vectors of at least 3 points")
    if not (np.all(np.isfinite(dc_input)) and np.all(np.isfinite(dc_output))):
        raise MeasurementError("the DC sweep holds NaN or infinity")
    if np.any(np.diff(dc_input) <= 0):
        raise MeasurementError("the DC sweep's input does not increase")
    return dc_input, dc_output


# ------------------------------------------------------------------------------
# Large-signal delay and gain against a transient
# ------------------------------------------------------------------------------

DELAY_SPAN = 60e-12     # searched either way
DELAY_STEP = 0.25e-12


def fit_delay_gain(time, measured, predicted, span=DELAY_SPAN, step=DELAY_STEP):
    """Delay d and gain g that bring g * predicted(t - d) closest to measured(t).

    Both waveforms are on the same time axis, which must be uniform. The
    delay is searched over plus and minus span and refined by a parabola
    through the three best points; the gain is the least-squares one at that
    delay. Returns (delay, gain, rms before, rms after), rms in the
    waveforms' unit, taken where the shifted prediction exists.
    """
    time = np.asarray(time, dtype=float)
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if time.ndim != 1 or time.size < 50 or measured.shape != time.shape or predicted.shape != time.shape:
        raise MeasurementError("delay fit needs one time axis of at least 50 points and two waveforms on it")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise MeasurementError("delay fit input holds NaN or infinity")
    spacing = np.diff(time)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-3 * spacing.mean():
        raise MeasurementError("delay fit needs a uniform, increasing time axis")
    if time[-1] - time[0] < 10 * span:
        raise MeasurementError("delay fit window is too short for its search span")
    if not np.any(predicted):
        raise MeasurementError("the predicted waveform is zero")

    inner = (time >= time[0] + span) & (time <= time[-1] - span)
    target = measured[inner]

    def residual(delay):
        shifted = np.interp(time[inner] - delay, time, predicted)
        gain = float(np.dot(target, shifted) / np.dot(shifted, shifted))
        return float(np.sqrt(np.mean((target - gain * shifted) ** 2))), gain

    delays = np.arange(-span, span + step / 2, step)
    errors = np.array([residual(delay)[0] for delay in delays])
    best = int(np.argmin(errors))
    if best in (0, delays.size - 1):
        raise MeasurementError(f"the best delay lies on the edge of the search, {delays[best] * 1e12:.1f} ps")
    left, middle, right = errors[best - 1:best + 2]
    curvature = left - 2 * middle + right
    delay = delays[best] + (0.5 * step * (left - right) / curvature if curvature > 0 else 0.0)
    after, gain = residual(delay)
    before = float(np.sqrt(np.mean((target - predicted[inner]) ** 2)))
    return float(delay), gain, before, after

