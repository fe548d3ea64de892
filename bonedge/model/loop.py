# ------------------------------------------------------------------------------
# loop.py  Front end, CDR logic and sequencer, word by word
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from bonedge import interpolator, prbs
from bonedge.measure import MeasurementError

from . import ctle, eye
from .parameters import CLOCK_PERIOD, SLICERS, nominal

UI              = eye.UI
WORD_BITS       = 16
CYCLES          = WORD_BITS // 2         # 1 GHz cycles a word
CODES           = interpolator.CODES
FRACTION        = 12
ONE_CODE        = 1 << FRACTION
PHASE_MASK      = (1 << (6 + FRACTION)) - 1
INTEGRAL_LIMIT  = 2047
DELTA_LIMIT     = 4095
HOP_STEP        = 16 << FRACTION         # half a UI
HOP_WINDOW      = 8                      # words a detector window
HOP_THRESHOLD   = 2                      # register reset value, 0 turns the hop off
HOP_NET_LIMIT   = 3                      # net votes in the window, either way, that still allow a hop
VOTE_MARGIN     = 4                      # early less late, either way, for a step under a whole code
MARGIN_SHIFT    = 1                      # kp_shift from which VOTE_MARGIN applies
INTEGRAL_MARGIN = 5                      # early less late, either way, for an integral step
SLOPE_STEP      = 1e-12                  # s, for the slope behind an error-rate estimate

# Loop latency, in word clocks from the last sample of a word to the line
# change that answers it. The front end (the demux capture and the gearbox)
# takes two of them, and ee_vote, cdr_filter and pi_code one register each.
LATENCY_WORDS   = 5
LOGIC_WORDS     = 3
FRONT_END_WORDS = LATENCY_WORDS - LOGIC_WORDS

# After a hop the vote is held while pi_code walks 16 codes, 17 updates with
# one quadrant boundary, and while the words sampled on the way leave the
# pipeline.
HOP_WALK        = 17
HOP_HOLD        = HOP_WALK + LATENCY_WORDS


# ------------------------------------------------------------------------------
# Interpolator lines
# ------------------------------------------------------------------------------

def flat_lines(code):
    therm, sign = interpolator.lines(code)
    return tuple(therm) + tuple(sign)


def split_lines(lines):
    lines = tuple(int(bool(line)) for line in lines)
    if len(lines) != interpolator.UNITS + 2:
        raise MeasurementError(f"a slice has {interpolator.UNITS + 2} lines, got {len(lines)}")
    return lines[:interpolator.UNITS], lines[interpolator.UNITS:]


# An empty pair weighs zero whatever its sign, so each weight pair names one code.
WEIGHT_CODES = {interpolator.weights(code): code for code in range(CODES)}


def decode(therm, sign):
    """Code whose weights the lines carry; a boundary half-step reads as the boundary code."""
    q_units = sum(int(bool(line)) for line in therm)
    i_units = interpolator.UNITS - q_units
    return WEIGHT_CODES[(i_units * (1 - 2 * int(bool(sign[0]))), q_units * (1 - 2 * int(bool(sign[1]))))]


# ------------------------------------------------------------------------------
# Front end: channel, CTLE and four slicers at the interpolator's instants
# ------------------------------------------------------------------------------

class FrontEnd:
    """Words sampled from the model's slicer input at the lines' phases.

    ppm is the far end's bit rate above the local clock's, so a positive
    offset moves the bits earlier against the clock and the code must fall.
    sj_amplitude_ui is peak to peak. initial_phase_ui delays the far end.
    """

    def __init__(self, ppm=0.0, sj_amplitude_ui=0.0, sj_frequency_hz=1e6, pattern="prbs31",
                 seed=1, latency_words=FRONT_END_WORDS, initial_phase_ui=0.0, parameters=None):
        if pattern not in ("prbs7", "prbs31"):
            raise MeasurementError(f"pattern must be prbs7 or prbs31, got {pattern!r}")
        if latency_words < 0 or int(latency_words) != latency_words:
            raise MeasurementError(f"latency_words must be a whole number of words, got {latency_words!r}")
        self.parameters = parameters if parameters is not None else _nominal()
        self.ppm = float(ppm)
        self.sj_amplitude_ui = float(sj_amplitude_ui)
        self.sj_frequency_hz = float(sj_frequency_hz)
        self.pattern = pattern
        self.seed = int(seed)
        self.latency_words = int(latency_words)
        self.initial_phase_ui = float(initial_phase_ui)

        self._generate = prbs.prbs7 if pattern == "prbs7" else prbs.prbs31
        self._seed_state = _seed_state(pattern, self.seed)
        self.bits = np.zeros(0, dtype=np.uint8)

        self.pulse_time = self.parameters.pulse_time()
        self.pulse_values = np.asarray(self.parameters.pulse)
        self.curve = self.parameters.curve()
        self.eye = eye.peak_distortion_eye(self.pulse_time, self.pulse_values, self.curve)
        self.taps = int(np.ceil((self.pulse_time[-1] - self.pulse_time[0]) / UI)) + 1
        self.settled = eye.settled_level(self.parameters)
        self.offsets = np.array([self.parameters.offset[slicer] for slicer in SLICERS])

        self.cycle = 0                  # local 1 GHz cycles so far
        self.pending = []               # lines waiting out the latency
        self.unwrapped = None           # slicer to unwrapped clock phase, s
        self.codes = None               # slicer to the code its phase was read at
        self.sent = []                  # per word: the 16 bits sent, aligned to the data samples
        self.slots = []                 # per word: index of each data sample's bit
        self.instants = []              # per word: the 16 data sampling instants, s
        self.margins = []               # per word: each data sample's signed distance from its threshold, V
        self.record_slopes = False
        self.slopes = []                # per word: slicer input slope at each data sample, V/s

    # --------------------------------------------------------------------------
    # Bits
    # --------------------------------------------------------------------------

    def bit_levels(self, index):
        """Levels +1 or -1 of the bits sent at the given slots; before 0 the first bit holds."""
        index = np.asarray(index, dtype=np.int64)
        top = int(index.max()) + 1
        if top > self.bits.size:
            self.bits = self._generate(max(top, 2 * self.bits.size, 4096), self._seed_state)
        return 2.0 * self.bits[np.clip(index, 0, None)] - 1.0

    def sent_bits(self, slots):
        self.bit_levels(np.asarray(slots))
        return self.bits[np.clip(np.asarray(slots, dtype=np.int64), 0, None)]

    # --------------------------------------------------------------------------
    # Sampling
    # --------------------------------------------------------------------------

    def clock_time(self, cycles):
        """Start of local clock cycles on the far end's time axis."""
        return np.asarray(cycles, dtype=float) * CLOCK_PERIOD * (1.0 + self.ppm * 1e-6)

    def data_time(self, instants):
        """Instants on the far end's own time axis, where bit i is sent at i UI."""
        shift = self.initial_phase_ui * UI
        if self.sj_amplitude_ui:
            shift += 0.5 * self.sj_amplitude_ui * UI * np.sin(2 * np.pi * self.sj_frequency_hz * instants)
        return instants - shift

    def slicer_input(self, instants):
        """Compressed slicer input at far-end times."""
        start, step = self.pulse_time[0], self.parameters.pulse_step
        newest = np.floor((instants - start) / UI).astype(np.int64)
        index = newest[:, None] - np.arange(self.taps)[None, :]
        weight = eye.sample_uniform(self.pulse_values, start, step, instants[:, None] - index * UI)

        # The level held before bit 0 enters at its settled value, as in the
        # eye's waveform, so the stored pulse's cut-off tail does not drop it.
        first = self.bit_levels(np.zeros(1, dtype=np.int64))[0]
        linear = first * self.settled + np.sum(weight * (self.bit_levels(index) - first), axis=1)
        return ctle.compress(self.curve, linear)

    def _advance_phases(self, lines_i, lines_q):
        codes = {"i": decode(*split_lines(lines_i)), "q": decode(*split_lines(lines_q))}
        own = {slicer: codes["i" if slicer[0] == "d" else "q"] for slicer in SLICERS}
        phase = {slicer: self.parameters.sampling_phase(slicer, own[slicer]) for slicer in SLICERS}
        if self.unwrapped is None:
            # Order the four instants after D0 within one clock period.
            base = phase["d0"]
            self.unwrapped = {slicer: base + float(np.mod(phase[slicer] - base, CLOCK_PERIOD))
                              for slicer in SLICERS}
        else:
            for slicer in SLICERS:
                step = np.mod(phase[slicer] - self.unwrapped[slicer] + CLOCK_PERIOD / 2, CLOCK_PERIOD) - CLOCK_PERIOD / 2
                self.unwrapped[slicer] += float(step)
        self.codes = codes

    def word(self, lines_i, lines_q):
        """(data, edge): two lists of 16 bits, index 0 earliest, sampled by the
        interpolator lines (therm list of 16, sign list of 2 per slice) that were
        applied latency_words calls ago."""
        lines_i = _join(lines_i)
        lines_q = _join(lines_q)
        self.pending.append((lines_i, lines_q))
        if len(self.pending) > self.latency_words:
            applied = self.pending.pop(0)
        else:
            applied = self.pending[0]
        self._advance_phases(*applied)

        cycles = self.cycle + np.arange(CYCLES)
        base = self.clock_time(cycles)
        order = ("d0", "e0", "d1", "e1")
        instants = (base[:, None] + np.array([self.unwrapped[slicer] for slicer in order])[None, :]).reshape(-1)
        far = self.data_time(instants)
        values = self.slicer_input(far)
        offsets = np.tile([self.parameters.offset[slicer] for slicer in order], CYCLES)
        decisions = (values + offsets > 0).astype(int)
        data = decisions[0::2].tolist()
        edge = decisions[1::2].tolist()

        # Bit each data sample falls on, from the eye centre of the pulse
        centre = self.eye.peak + self.eye.centre
        slots = np.floor((far[0::2] - centre) / UI + 0.5).astype(np.int64)
        self.slots.append(slots)
        self.sent.append(self.sent_bits(slots).tolist())
        self.instants.append(instants[0::2])
        signs = 2.0 * np.asarray(self.sent[-1]) - 1.0
        self.margins.append(signs * (values[0::2] + offsets[0::2]))
        if self.record_slopes:
            later = self.slicer_input(far[0::2] + SLOPE_STEP)
            self.slopes.append((later - values[0::2]) / SLOPE_STEP)
        self.cycle += CYCLES
        return data, edge

    def idle(self, word_clocks):
        """Local clock runs on while no word is taken, as in idle."""
        self.cycle += CYCLES * int(word_clocks)

    def slips(self, first_word=0):
        """Data samples whose bit is not the one after the previous sample's."""
        slots = np.concatenate(self.slots[first_word:]) if len(self.slots) > first_word else np.zeros(0)
        return int(np.count_nonzero(np.diff(slots) != 1))


def _join(lines):
    if len(lines) == 2 and not isinstance(lines[0], int):
        therm, sign = lines
        return tuple(int(bool(line)) for line in list(therm) + list(sign))
    return tuple(int(bool(line)) for line in lines)


def _seed_state(pattern, seed):
    length = 7 if pattern == "prbs7" else 31
    state = seed & ((1 << length) - 1)
    if state == 0:
        raise MeasurementError(f"seed {seed} gives an all-zero {pattern} state")
    return state


_NOMINAL = []


def _nominal():
    if not _NOMINAL:
        _NOMINAL.append(nominal())
    return _NOMINAL[0]


# ------------------------------------------------------------------------------
# ee_vote
# ------------------------------------------------------------------------------

def ee_vote(data, edge, previous_data, previous_edge):
    """Early, late and mismatch counts of one word, with the previous word's d[15] and e[15].

    A mismatch is a bit pair with no transition whose edge sample differs
    from both bits, which happens only with the data samples near the crossings.
    """
    early = late = mismatches = 0
    a, e = previous_data, previous_edge
    for k in range(WORD_BITS):
        b = data[k]
        if a != b:
            if e == a:
                early += 1
            else:
                late += 1
        elif e != a:
            mismatches += 1
        a, e = b, edge[k]
    return early, late, mismatches


# ------------------------------------------------------------------------------
# cdr_filter
# ------------------------------------------------------------------------------

def clamp(value, limit):
    return max(-limit, min(limit, value))


def margin_vote(early, late, margin):
    """+1, -1 or 0: the votes must differ by at least the margin."""
    return (early - late >= margin) - (late - early >= margin)


def step_vote(early, late, shift):
    """The proportional vote; a step under a whole code needs VOTE_MARGIN votes either way."""
    return margin_vote(early, late, VOTE_MARGIN if shift >= MARGIN_SHIFT else 1)


@dataclass
class CdrFilter:
    kp_acq_shift: int = 0
    kp_track_shift: int = 3
    ki_shift: int = 8
    hop_threshold: int = HOP_THRESHOLD
    phase: int = 0                 # 6 integer and 12 fractional bits of a code
    integral: int = 0              # 2^-12 code a word
    window_sum: int = 0            # mismatches so far in the detector window
    window_words: int = 0
    window_net: int = 0            # votes up less votes down so far in the window
    hold: int = 0                  # updates left with the vote held after a hop
    hopped: bool = False           # the last update hopped

    @property
    def code(self):
        return self.phase >> FRACTION

    def update(self, early, late, acquire, gear=0, mismatches=0):
        """One update; while acquiring, gear halves the acquire gain and the integral is held.

        The phase takes the proportional step and the integral from before
        the update, and the integral takes its own step alongside, as the
        logic forms both sums in parallel.

        While acquiring, hop_threshold mismatches within a window of
        HOP_WINDOW updates move the phase half a UI at once, unless the votes
        of the window already pull one way, which means the loop is leaving
        the anti-lock point by itself. The vote is then held for HOP_HOLD
        updates while pi_code walks there and the words sampled on the way
        leave the pipeline.
        """
        holding = self.hold != 0
        total = self.window_sum + mismatches
        raw_vote = (early > late) - (late > early)
        net = self.window_net + raw_vote
        hop = bool(acquire and not holding and self.hop_threshold and total >= self.hop_threshold
                   and abs(net) <= HOP_NET_LIMIT)
        shift = self.kp_acq_shift + gear if acquire else self.kp_track_shift
        vote = 0 if hop or holding else step_vote(early, late, shift)
        integral_vote = 0 if hop or holding else margin_vote(early, late, INTEGRAL_MARGIN)
        delta = clamp(vote * (ONE_CODE >> shift) + self.integral, DELTA_LIMIT)
        self.phase = (self.phase + delta + (HOP_STEP if hop else 0)) & PHASE_MASK
        if not acquire:
            self.integral = clamp(self.integral + integral_vote * (ONE_CODE >> self.ki_shift), INTEGRAL_LIMIT)

        # Detector window and hold-off
        if hop or holding or not acquire or self.window_words == HOP_WINDOW - 1:
            self.window_sum, self.window_words, self.window_net = 0, 0, 0
        else:
            self.window_sum, self.window_words, self.window_net = total, self.window_words + 1, net
        self.hold = HOP_HOLD if hop else max(self.hold - 1, 0)
        self.hopped = hop

    def load(self, code):
        self.phase = (int(code) % CODES) << FRACTION
        self.window_sum = self.window_words = self.window_net = self.hold = 0
        self.hopped = False


# ------------------------------------------------------------------------------
# pi_code
# ------------------------------------------------------------------------------

class PiSlice:
    """One slice's lines, moved one line an update toward a target code."""

    def __init__(self, code):
        self.applied = code
        self.lines = list(flat_lines(code))

    def _empty(self, sign_line):
        q_units = sum(self.lines[:interpolator.UNITS])
        return (interpolator.UNITS - q_units if sign_line == interpolator.UNITS else q_units) == 0

    def step(self, target):
        goal = flat_lines(target)
        if tuple(self.lines) == goal:
            return
        following = (self.applied + (1 if (target - self.applied) % CODES <= CODES // 2 else -1)) % CODES
        wanted = flat_lines(following)
        therm = [k for k in range(interpolator.UNITS) if self.lines[k] != wanted[k]]
        sign = [k for k in range(interpolator.UNITS, interpolator.UNITS + 2) if self.lines[k] != wanted[k]]

        if not therm and not sign:
            self.applied = following
        elif len(therm) == 1 and not sign:
            self.lines[therm[0]] = wanted[therm[0]]
            self.applied = following
        elif not therm and len(sign) == 1 and self._empty(sign[0]):
            self.lines[sign[0]] = wanted[sign[0]]
            self.applied = following

        # Boundary step: a sign moves only while its pair is empty
        elif len(therm) == 1 and len(sign) == 1:
            change = sign[0] if self._empty(sign[0]) else therm[0]
            self.lines[change] = wanted[change]

        # Halfway through a boundary step the shorter way can turn round; the
        # lines then go back to the applied code, which is one line away.
        else:
            self.lines = list(flat_lines(self.applied))

    def split(self):
        return self.lines[:interpolator.UNITS], self.lines[interpolator.UNITS:]


# ------------------------------------------------------------------------------
# Loop, word by word
# ------------------------------------------------------------------------------

@dataclass
class Record:
    code_i: int
    applied_i: int
    applied_q: int
    lines_i: tuple
    lines_q: tuple
    early: int
    late: int
    mismatches: int
    errors: int
    acquire: bool
    gear: int
    freeze: bool
    cycle: int                     # local clock cycles at the end of the word
    hopped: bool = False


class Loop:
    """ee_vote, cdr_filter and pi_code around a front end, one word clock a step.

    At step n the front end is given the lines held before edge n and returns
    word n, which the gearbox presents at edge n. At that edge ee_vote registers
    the counts of word n-1, cdr_filter updates with the counts of word n-2, and
    pi_code steps toward the code_i registered at edge n-1.
    """

    def __init__(self, front_end, kp_acq_shift=0, kp_track_shift=3, ki_shift=8, hop_threshold=HOP_THRESHOLD):
        self.front_end = front_end
        self.cdr = CdrFilter(kp_acq_shift, kp_track_shift, ki_shift, hop_threshold)
        self.slice_i = PiSlice(0)
        self.slice_q = PiSlice(interpolator.q_code(0))
        self.bus = ([0] * WORD_BITS, [0] * WORD_BITS)
        self.held = (0, 0)
        self.counts = (0, 0, 0)
        self.records = []
        self.freeze_ack = False

    def step(self, acquire=False, gear=0, freeze=False, override=None):
        data, edge = self.front_end.word(self.slice_i.split(), self.slice_q.split())
        sent = self.front_end.sent[-1]
        errors = sum(int(bit != known) for bit, known in zip(data, sent))

        # One clock edge, every register from the values before it
        if not freeze:
            code_i = self.cdr.code
            self.slice_i.step(code_i)
            self.slice_q.step(interpolator.q_code(code_i))
            if override is not None:
                self.cdr.load(override)
            else:
                self.cdr.update(*self.counts[:2], acquire, gear, self.counts[2])
        self.freeze_ack = freeze
        self.counts = ee_vote(*self.bus, *self.held)
        self.held = (self.bus[0][-1], self.bus[1][-1])
        self.bus = (data, edge)

        self.records.append(Record(self.cdr.code, self.slice_i.applied, self.slice_q.applied,
                                   tuple(self.slice_i.lines), tuple(self.slice_q.lines),
                                   *self.counts, errors, acquire, gear, freeze, self.front_end.cycle,
                                   self.cdr.hopped and not freeze))
        return self.records[-1]

    def run(self, words, **modes):
        for _ in range(int(words)):
            self.step(**modes)

    def codes(self, first=0):
        return np.array([record.code_i for record in self.records[first:]])

    def errors(self, first=0):
        return sum(record.errors for record in self.records[first:])


# ------------------------------------------------------------------------------
# Sequencer timing, in word clocks
# ------------------------------------------------------------------------------

# clk_ref and clk_word both run at 125 MHz, so a clk_ref count is taken as
# the same count of word clocks. A two-flop synchroniser takes two or three
# edges of the receiving clock; the model takes three. The hold after the
# release keeps the first update off any word sampled before the clocks
# started, so with the synchroniser's two edges at the earliest it covers
# the latency.
WAKE_SETTLE     = 16
SYNCHRONISER    = 3
HOLD_WORDS      = LATENCY_WORDS - 2
FROZEN_WORDS    = SYNCHRONISER + HOLD_WORDS
ACQUIRE_GEARS   = (21, 12, 15)             # word clocks at kp_acq_shift + 0, 1 and 2
ACQUIRE_WORDS   = sum(ACQUIRE_GEARS)


def acquire(loop):
    """The acquire gears, the integral held."""
    for gear, words in enumerate(ACQUIRE_GEARS):
        loop.run(words, acquire=True, gear=gear)


def bring_up(loop, track_words):
    """From en_clk raised: frozen until the release crosses into clk_word and its hold ends, acquire, then track."""
    loop.run(FROZEN_WORDS, freeze=True)
    acquire(loop)
    loop.run(track_words)


def enter_idle(loop, idle_words):
    """Freeze through the synchroniser, acknowledge back, then the clock stops for idle_words."""
    loop.run(SYNCHRONISER)
    loop.run(SYNCHRONISER, freeze=True)
    loop.front_end.idle(idle_words)


def wake(loop, track_words):
    """Wake request: bias settles with the clock still stopped, then as at bring-up.

    Returns the index of the first record after the wake request and the word
    clocks that passed before it.
    """
    loop.front_end.idle(WAKE_SETTLE)
    first = len(loop.records)
    bring_up(loop, track_words)
    return first, WAKE_SETTLE


# ------------------------------------------------------------------------------
# Lock figures
# ------------------------------------------------------------------------------

def circular_span(codes):
    """Smallest arc (lowest, width) holding every code, codes mod 64."""
    present = np.unique(np.mod(np.asarray(codes, dtype=int), CODES))
    if present.size == 0:
        raise MeasurementError("no codes to span")
    gaps = np.diff(np.append(present, present[0] + CODES))
    widest = int(np.argmax(gaps))
    lowest = int(present[(widest + 1) % present.size])
    return lowest, CODES - int(gaps[widest])


# ------------------------------------------------------------------------------
# Runs behind the bench's figures
# ------------------------------------------------------------------------------

def drift_codes(front_end, cycles):
    """Codes the far end's phase has moved against the local clock after some cycles."""
    return front_end.ppm * 1e-6 * np.asarray(cycles, dtype=float) * CLOCK_PERIOD / (CLOCK_PERIOD / CODES)


def lock_position(loop, first):
    """Applied I code plus the far end's drift, unwrapped, from record first on; constant when locked.

    The applied code, not code_i, because code_i runs up to half a UI ahead of
    the lines after a hop.
    """
    records = loop.records[first:]
    codes = np.array([record.applied_i for record in records], dtype=float)
    drift = drift_codes(loop.front_end, [record.cycle for record in records])
    return np.unwrap((codes + drift) * 2 * np.pi / CODES) * CODES / (2 * np.pi)


def eye_error(position, centre):
    """Distance from the nearest lock point, which repeats every UI (32 codes)."""
    period = CODES / 2
    return np.mod(np.asarray(position) - centre + period / 2, period) - period / 2


def eye_centre(position):
    """Circular mean of positions modulo one UI of codes."""
    angle = np.asarray(position) * 2 * np.pi / (CODES / 2)
    return float(np.angle(np.mean(np.exp(1j * angle))) * (CODES / 2) / (2 * np.pi))


@dataclass
class Relock:
    word_clocks: int               # from the wake request
    errors_after: int              # data errors once the code stayed in its lock band
    settle_word_clocks: int        # from the wake request to the code staying in its lock band
    band: tuple                    # codes, lowest and highest error in steady track
    error_word_clocks: int = 0     # from the wake request to the word after the last data error
    hops: int = 0                  # anti-lock hops after the wake


def relock_count(error, errors, band, before):
    """Relock of one case from its code error and data errors a word, records from the wake on.

    band is the steady code error (lowest, highest) already widened; before is
    the word clocks that passed between the wake request and the first record.
    """
    error = np.asarray(error, dtype=float)
    errors = np.asarray(errors)
    low, high = band
    if error.ndim != 1 or error.size == 0 or errors.shape != error.shape:
        raise MeasurementError(f"relock needs one code error and one error count a word, got "
                               f"{error.shape} and {errors.shape}")
    if not (np.all(np.isfinite(error)) and np.isfinite(low) and np.isfinite(high) and low < high):
        raise MeasurementError(f"relock band {band!r} or code errors not finite and ordered")
    if np.any(errors < 0):
        raise MeasurementError("negative error count in a relock case")

    outside = np.flatnonzero((error < low) | (error > high))
    settle = int(outside[-1]) + 1 if outside.size else 0
    failing = np.flatnonzero(errors)
    last_error = int(failing[-1]) + 1 if failing.size else 0
    relocked = max(settle, last_error)
    return Relock(before + relocked + 1, int(errors[settle:].sum()), before + settle + 1,
                  (float(low), float(high)), before + last_error + 1)


def relock_case(parameters, ppm, idle_words, initial_phase_ui, reference, track_words=400, seed=1):
    """Lock, enter idle for idle_words, wake, and count word clocks to relock.

    reference is (centre, band) of a long tracking run at the same offset with
    no far-end delay: its lock position and the code error it stayed within.
    """
    front = FrontEnd(ppm=ppm, initial_phase_ui=initial_phase_ui, parameters=parameters, seed=seed)
    model = Loop(front)
    bring_up(model, track_words)
    enter_idle(model, idle_words)
    first, before = wake(model, track_words)

    # The dither band is widened by a code each way, because a band seen over a
    # finite run is a sample of the dither and not its bound.
    centre, (low, high) = reference
    error = eye_error(lock_position(model, first), centre + initial_phase_ui * CODES / 2)
    errors = [record.errors for record in model.records[first:]]
    relock = relock_count(error, errors, (low - 1, high + 1), before)
    relock.hops = sum(record.hopped for record in model.records[first:])
    return relock


@dataclass
class Tracking:
    errors: int
    bits: int
    slips: int
    codes_moved: float
    centre: float                  # lock position, codes modulo one UI
    band: tuple                    # lowest and highest code error against it, codes


def tracking_run(parameters, ppm, bits, settle_words=400, seed=1, pattern="prbs31"):
    """Errors over at least the given bits after lock, at a frequency offset."""
    front = FrontEnd(ppm=ppm, parameters=parameters, seed=seed, pattern=pattern)
    model = Loop(front)
    bring_up(model, settle_words)
    first = len(model.records)
    words = -(-int(bits) // WORD_BITS)
    model.run(words)
    slips = front.slips(first)
    codes = model.codes(first)
    moved = np.unwrap(codes * 2 * np.pi / CODES) * CODES / (2 * np.pi)
    position = lock_position(model, first)
    centre = eye_centre(position)
    error = eye_error(position, centre)
    return Tracking(model.errors(first) + slips, words * WORD_BITS, slips, float(moved[-1] - moved[0]),
                    centre, (float(error.min()), float(error.max())))


def lock_run(parameters, words=2000, settle_words=600, seed=1):
    """Lock at no frequency offset; returns the loop with its steady records after settle_words."""
    front = FrontEnd(parameters=parameters, seed=seed)
    model = Loop(front)
    bring_up(model, settle_words + words)
    return model, len(model.records) - words


def tolerates(parameters, amplitude_ui, frequency_hz, bits, ppm=0.0, settle_words=400, seed=1):
    """Whether the loop runs a sinusoidal jitter with no error over the bits; and its front end."""
    front = FrontEnd(ppm=ppm, sj_amplitude_ui=amplitude_ui, sj_frequency_hz=frequency_hz,
                     parameters=parameters, seed=seed)
    model = Loop(front)
    bring_up(model, settle_words)
    first = len(model.records)
    model.run(-(-int(bits) // WORD_BITS))
    return model.errors(first) + front.slips(first) == 0, front, first


def jitter_tolerance(parameters, frequency_hz, bits, ppm=0.0, high=8.0, resolution=0.05):
    """Largest peak-to-peak sinusoidal jitter with no error, by bisection from 0 to high UIpp."""
    low = 0.0
    if not tolerates(parameters, low, frequency_hz, bits, ppm)[0]:
        return 0.0
    if tolerates(parameters, high, frequency_hz, bits, ppm)[0]:
        return high
    while high - low > resolution:
        middle = (low + high) / 2
        if tolerates(parameters, middle, frequency_hz, bits, ppm)[0]:
            low = middle
        else:
            high = middle
    return low


def error_rate_estimate(front_end, first_word, noise, jitter):
    """log10 of the mean error probability of the data samples from first_word on.

    Each sample errs with probability Q(margin / sigma), where sigma adds the
    assumed random noise and the assumed random jitter through the waveform's
    slope at that instant. The front end must have recorded its slopes.
    """
    from scipy.special import log_ndtr

    if len(front_end.slopes) != len(front_end.margins):
        raise MeasurementError("the front end did not record its slopes from its first word")
    margins = np.concatenate(front_end.margins[first_word:])
    slopes = np.concatenate(front_end.slopes[first_word:])
    sigma = np.sqrt(noise ** 2 + (slopes * jitter) ** 2)
    log_p = log_ndtr(-margins / sigma)
    top = log_p.max()
    return float((top + np.log(np.mean(np.exp(log_p - top)))) / np.log(10))
