# ------------------------------------------------------------------------------
# interpolator.py  Interpolator code to thermometer and sign lines
# ------------------------------------------------------------------------------

from bonedge.measure import MeasurementError

CODES    = 64
UNITS    = 16
Q_OFFSET = 16


def lines(code):
    """Thermometer and sign lines of one slice at a code.

    therm[j] high steers unit j to the Q pair, so the Q weight is the count of
    high lines and the I weight the rest. sign[0] inverts the I pair and
    sign[1] the Q pair. Quadrants run I+ to Q+, Q+ to I-, I- to Q-, Q- to I+,
    and a pair's sign is changed only where that pair carries no unit.
    """
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise MeasurementError(f"interpolator code must be an integer 0 to {CODES - 1}, got {code!r}")
    quadrant, position = divmod(code, UNITS)
    q_weight = position if quadrant % 2 == 0 else UNITS - position
    therm = [int(unit < q_weight) for unit in range(UNITS)]
    sign = [int(UNITS <= code < 3 * UNITS), int(code >= 2 * UNITS)]
    return therm, sign


def weights(code):
    """Signed I and Q weights of a slice at a code, in units."""
    therm, sign = lines(code)
    q_weight = sum(therm)
    return (UNITS - q_weight) * (1 - 2 * sign[0]), q_weight * (1 - 2 * sign[1])


def q_code(code_i):
    return (code_i + Q_OFFSET) % CODES
