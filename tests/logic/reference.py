# ------------------------------------------------------------------------------
# reference.py  Word-by-word reference of the loop logic
# ------------------------------------------------------------------------------

from bonedge import interpolator
from bonedge.model.loop import HOP_WALK, INTEGRAL_MARGIN, LATENCY_WORDS, MARGIN_SHIFT, VOTE_MARGIN

CODES          = interpolator.CODES
UNITS          = interpolator.UNITS
FRACTION       = 12
ONE_CODE       = 1 << FRACTION
PHASE_MODULUS  = CODES << FRACTION
INTEGRAL_LIMIT = 2047
DELTA_LIMIT    = 4095
HOP_STEP       = 16 << FRACTION
HOP_WINDOW     = 8
HOP_HOLD       = HOP_WALK + LATENCY_WORDS
HOP_NET_LIMIT  = 3


def lines_of(code):
    """Lines of a code as (therm tuple, sign tuple)."""
    therm, sign = interpolator.lines(code)
    return tuple(therm), tuple(sign)


def changed_lines(before, after):
    """Names of the lines that differ between two (therm, sign) states."""
    names = [f"therm[{unit}]" for unit in range(UNITS) if before[0][unit] != after[0][unit]]
    names += [f"sign[{pair}]" for pair in range(2) if before[1][pair] != after[1][pair]]
    return names


def pair_carries_unit(lines, pair):
    """True when the pair that sign[pair] inverts carries at least one unit."""
    q_units = sum(lines[0])
    return (UNITS - q_units if pair == 0 else q_units) > 0


# Weights to code: a half-way boundary step has the weights of its boundary code.
_CODE_OF_WEIGHTS = {interpolator.weights(code): code for code in range(CODES)}


def code_of_lines(lines):
    """Code whose weights the lines carry, or None for weights no code has."""
    therm, sign = lines
    q_units = sum(therm)
    weights = ((UNITS - q_units) * (1 - 2 * sign[0]), q_units * (1 - 2 * sign[1]))
    return _CODE_OF_WEIGHTS.get(weights)


# ------------------------------------------------------------------------------
# Votes
# ------------------------------------------------------------------------------

def votes(data, edges, last_data, last_edge):
    """Early and late counts of one word, bit 0 first."""
    early = late = 0
    for k in range(16):
        previous = last_data if k == 0 else data[k - 1]
        sample = last_edge if k == 0 else edges[k - 1]
        if previous != data[k]:
            if sample == previous:
                early += 1
            else:
                late += 1
    return early, late


def mismatches(data, edges, last_data, last_edge):
    """Pairs of one word with no transition whose edge sample differs from them."""
    count = 0
    for k in range(16):
        previous = last_data if k == 0 else data[k - 1]
        sample = last_edge if k == 0 else edges[k - 1]
        count += previous == data[k] and sample != previous
    return count


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

def clamp(value, limit):
    return max(-limit, min(limit, value))


def filter_step(phase, integral, early, late, kp_shift, ki_shift, hold=False, hop=False, vote_held=False):
    """One unfrozen update of the phase accumulator; returns (phase, integral).

    hold keeps the integral, as while acquiring. hop adds half a UI, and both
    hop and vote_held count the vote as a tie. A step under a whole code
    needs a vote margin of VOTE_MARGIN, and an integral step one of
    INTEGRAL_MARGIN. The phase takes the integral from before the update,
    and the integral steps alongside.
    """
    def margin_vote(margin):
        return 0 if hop or vote_held else (early - late >= margin) - (late - early >= margin)

    vote = margin_vote(VOTE_MARGIN if kp_shift >= MARGIN_SHIFT else 1)
    delta = clamp(vote * (ONE_CODE >> kp_shift) + integral, DELTA_LIMIT)
    phase = (phase + delta + (HOP_STEP if hop else 0)) % PHASE_MODULUS
    if not hold:
        integral = clamp(integral + margin_vote(INTEGRAL_MARGIN) * (ONE_CODE >> ki_shift), INTEGRAL_LIMIT)
    return phase, integral


def detector_step(window, hold, early, late, mismatch_count, acquire, threshold):
    """One unfrozen update of the anti-lock detector; returns (hop, window, hold).

    window is (mismatch sum, updates, net votes) so far. threshold 0 turns
    the hop off.
    """
    window_sum, window_words, window_net = window
    total = window_sum + mismatch_count
    net = window_net + (early > late) - (late > early)
    hop = bool(acquire and hold == 0 and threshold and total >= threshold and abs(net) <= HOP_NET_LIMIT)
    if hop or hold or not acquire or window_words == HOP_WINDOW - 1:
        window = (0, 0, 0)
    else:
        window = (total, window_words + 1, net)
    hold = HOP_HOLD if hop else max(hold - 1, 0)
    return hop, window, hold


def code_of_phase(phase):
    return phase >> FRACTION


# ------------------------------------------------------------------------------
# Interpolator lines
# ------------------------------------------------------------------------------

def _one_line(before, after):
    return len(changed_lines(before, after)) == 1


def pi_step(applied, lines, target):
    """One unfrozen update of a slice; returns (applied code, lines)."""
    if lines == lines_of(target):
        return applied, lines
    toward = (applied + 1) % CODES if (target - applied) % CODES <= CODES // 2 else (applied - 1) % CODES
    goal = lines_of(toward)
    changed = changed_lines(lines, goal)
    therms = [name for name in changed if name.startswith("therm")]
    signs = [name for name in changed if name.startswith("sign")]

    if not changed:
        return toward, lines
    if len(therms) == 1 and not signs:
        return toward, goal
    if not therms and len(signs) == 1 and not pair_carries_unit(lines, int(signs[0][5])):
        return toward, goal
    if len(therms) == 1 and len(signs) == 1:
        pair = int(signs[0][5])
        if not pair_carries_unit(lines, pair):
            return applied, (lines[0], goal[1])
        return applied, (goal[0], lines[1])
    # Halfway through a boundary step, the way round turned with the target 32 codes off
    return applied, lines_of(applied)


# ------------------------------------------------------------------------------
# PRBS
# ------------------------------------------------------------------------------

PRBS_TAPS = {"prbs7": (7, 6), "prbs31": (31, 28)}


class PrbsMonitor:
    """Self-synchronising count of bits that break the pattern's recurrence."""

    def __init__(self, pattern):
        self.length, self.tap = PRBS_TAPS[pattern]
        self.history = []

    def restart(self):
        self.history = []

    def word(self, data):
        """Bits of the word (bit 0 first) that break the recurrence, -1 while filling."""
        errors = 0
        filling = False
        for bit in data:
            if len(self.history) >= self.length:
                errors += bit != (self.history[-self.length] ^ self.history[-self.tap])
            else:
                filling = True
            self.history.append(bit)
            del self.history[:-self.length]
        return -1 if filling else errors


# ------------------------------------------------------------------------------
# Termination replica
# ------------------------------------------------------------------------------

# Conductance-weighted segments: 133 ohm at code 0 to 80 ohm at code 31.
G_LOW  = 0.0075
G_HIGH = 0.0125


def replica_ohms(code):
    return 1.0 / (G_LOW + code * (G_HIGH - G_LOW) / 31)


def transition_code(r_ext):
    """Highest code whose replica is above r_ext, or -1 when none is."""
    above = [code for code in range(32) if replica_ohms(code) > r_ext]
    return max(above) if above else -1
