# ------------------------------------------------------------------------------
# bench.py  Lane, register port and scoreboard around rx_logic
# ------------------------------------------------------------------------------

import json
import logging
import os
import re
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Lock, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

import reference
from reference import replica_ohms

CLK_250_HALF_PS   = 2000
CLK_REF_PERIOD_PS = 8002     # 250 ppm slow of clk_word, so the two never line up
WORD_PS           = 4 * CLK_250_HALF_PS
RESET_PS          = 100_000

REGISTER = {
    "control":       0x00,
    "gains":         0x04,
    "code_override": 0x08,
    "trim_override": 0x0C,
    "cal_timing":    0x10,
    "status":        0x14,
    "errors":        0x18,
    "codes":         0x1C,
    "integral":      0x20,
    "hop":           0x24,
}

# Sequencer states
START, BIAS, CALIBRATE, CLOCKS, RUN, FREEZE, CLOCK_OFF, IDLE = range(8)

# CONTROL bits
RESTART, IDLE_REQUEST, RECAL_AT_WAKE, PRBS31, CLEAR_ERRORS = (1 << bit for bit in range(5))

log = logging.getLogger("bench")


# ------------------------------------------------------------------------------
# Checks and results
# ------------------------------------------------------------------------------

class Checks:
    """Counts self-checks of one case; a failed check is logged, never raised."""

    def __init__(self, test):
        self.test = test
        self.name = re.sub(r"^case_\d+_", "", test)
        self.passed = 0
        self.failed = 0
        self.messages = []
        self.figures = {}

    def check(self, condition, what):
        if condition:
            self.passed += 1
        else:
            self.failed += 1
            if len(self.messages) < 40:
                self.messages.append(what)
            log.error("%s: check failed: %s", self.name, what)
        return bool(condition)

    def figure(self, name, value):
        self.figures[name] = value
        log.info("%s: %s = %s", self.name, name, value)

    def write(self, finished, error=None):
        folder = Path(os.environ.get("LOGIC_RESULTS", "."))
        folder.mkdir(parents=True, exist_ok=True)
        record = {"case": self.name, "test": self.test, "finished": finished, "passed": self.passed,
                  "failed": self.failed, "messages": self.messages, "figures": self.figures,
                  "error": error}
        (folder / f"{self.name}.json").write_text(json.dumps(record, indent=1))


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def pack(bit_list):
    value = 0
    for index, bit in enumerate(bit_list):
        value |= (bit & 1) << index
    return value


def signed(value, width):
    return value - (1 << width) if value >> (width - 1) else value


def mismatched(data, edge, count):
    """Edge samples with up to count more of them differing from two equal data bits around them.

    Edge 15 is left alone, because it is voted with the next word's bit 0.
    """
    edge = list(edge)
    for position in range(15):
        if count == 0:
            break
        if data[position] == data[position + 1] and edge[position] == data[position]:
            edge[position] ^= 1
            count -= 1
    return edge


# ------------------------------------------------------------------------------
# Lane: demux samples, clk_250 and the calibration comparator
# ------------------------------------------------------------------------------

class Lane:
    """The analog lane as rx_logic sees it.

    clk_250 runs only while en_clk is high and div_rst is low, and never
    while clock_failed is set. The front end is asked for one word every word
    clock, running or not, because the far end keeps sending while the clocks
    are stopped.
    """

    def __init__(self, dut, front_end, monitor, r_ext=100.0):
        self.dut = dut
        self.front_end = front_end
        self.monitor = monitor
        self.calls_before_edge = []   # per front-end call: index of the next clk_word edge record
        self.lines_given = []         # per front-end call: the lines passed
        self.r_ext = r_ext
        self.current = ([0] * 16, [0] * 16)
        self.calls = 0
        self.running_calls = 0
        self.flips = {}            # front-end call to data bits to invert
        self.far_end_steps = []    # (front-end call, far-end delay in UI from that call on)
        self.strobes = []          # (time ps, trim, cal_hi)
        self.clock_starts = []     # time ps of each clk_250 start
        self.clock_failed = False
        self.armed_mismatches = []     # per word from the next clock start: edge samples to flip
        self.mismatch_queue = []

    def lines(self):
        dut = self.dut
        lines_i = (bits(int(dut.therm_i.value), 16), bits(int(dut.sign_i.value), 2))
        lines_q = (bits(int(dut.therm_q.value), 16), bits(int(dut.sign_q.value), 2))
        return lines_i, lines_q

    def step_far_end(self, delay_ui):
        """Delays the far end by delay_ui more from the next front-end call on."""
        self.front_end.initial_phase_ui += delay_ui
        self.far_end_steps.append((self.calls, self.front_end.initial_phase_ui))

    def force_mismatches(self, per_word, words):
        """From the next clock start, flips per_word edge samples between equal bits in each of words words."""
        self.armed_mismatches = [per_word] * words

    def _call(self, running=False):
        lines_i, lines_q = self.lines()
        self.calls_before_edge.append(len(self.monitor.edges))
        self.lines_given.append((lines_i, lines_q))
        data, edge = self.front_end.word(lines_i, lines_q)
        data, edge = list(data), list(edge)
        for position in self.flips.pop(self.calls, ()):
            data[position] ^= 1

        if running and self.mismatch_queue:
            edge = mismatched(data, edge, self.mismatch_queue.pop(0))
        self.current = (data, edge)
        self.calls += 1

    async def run(self):
        dut = self.dut
        dut.clk_250.value = 0
        dut.data.value = 0
        dut.edges.value = 0
        stopped = 0
        was_running = False
        while True:
            running = (str(dut.en_clk.value) == "1" and str(dut.div_rst.value) == "0"
                       and not self.clock_failed)
            if running:
                if not was_running:
                    self.clock_starts.append(get_sim_time("ps"))
                    self.mismatch_queue, self.armed_mismatches = self.armed_mismatches, []
                # First half-word on the edge that raises clk_word
                first = str(dut.gearbox.divider.value) == "0"
                if first:
                    self._call(running=True)
                    self.running_calls += 1
                half = 0 if first else 8
                data, edge = self.current
                dut.data.value = pack(data[half:half + 8])
                dut.edges.value = pack(edge[half:half + 8])
                await Timer(CLK_250_HALF_PS, "ps")
                dut.clk_250.value = 1
                await Timer(CLK_250_HALF_PS, "ps")
                dut.clk_250.value = 0
                stopped = 0
            else:
                stopped += 1
                if stopped % 2 == 0:
                    self._call()
                await Timer(2 * CLK_250_HALF_PS, "ps")
            was_running = running

    async def comparator(self):
        """Clocked comparator: decides on the falling edge of strobe, high when the replica is above rext."""
        dut = self.dut
        dut.cal_hi.value = 0
        while True:
            await FallingEdge(dut.cal_strobe)

            # Icarus shows term_cal's default and held assignments of strobe as
            # a zero-width pulse low, which the flop's output never makes.
            await ReadOnly()
            if str(dut.cal_strobe.value) != "0":
                continue
            trim = int(dut.trim.value)
            decision = int(replica_ohms(trim) > self.r_ext)
            await Timer(1000, "ps")
            dut.cal_hi.value = decision
            self.strobes.append((get_sim_time("ps"), trim, decision))


# ------------------------------------------------------------------------------
# Register port
# ------------------------------------------------------------------------------

class RegisterPort:
    """APB master on clk_ref, driven on the falling edge."""

    def __init__(self, dut):
        self.dut = dut
        self.lock = Lock()
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def write(self, name, value):
        dut = self.dut
        async with self.lock:
            await FallingEdge(dut.clk_ref)
            dut.psel.value = 1
            dut.pwrite.value = 1
            dut.paddr.value = REGISTER[name]
            dut.pwdata.value = value
            await FallingEdge(dut.clk_ref)
            dut.penable.value = 1
            await FallingEdge(dut.clk_ref)
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0

    async def read(self, name):
        dut = self.dut
        async with self.lock:
            await FallingEdge(dut.clk_ref)
            dut.psel.value = 1
            dut.pwrite.value = 0
            dut.paddr.value = REGISTER[name]
            await FallingEdge(dut.clk_ref)
            dut.penable.value = 1
            await FallingEdge(dut.clk_ref)
            value = int(dut.prdata.value)
            dut.psel.value = 0
            dut.penable.value = 0
            return value


# ------------------------------------------------------------------------------
# Monitor of every word clock
# ------------------------------------------------------------------------------

@dataclass
class Edge:
    time: int
    word_data: int
    word_edges: int
    last_data: int
    last_edge: int
    early: int
    late: int
    phase: int
    integral: int
    code_i: int
    freeze: int
    freeze_ack: int
    acquire: int
    kp_acq: int
    kp_track: int
    ki: int
    override_enable: int
    override_code: int
    lines_i: tuple
    lines_q: tuple
    applied_i: int
    applied_q: int
    lock: int
    error_count: int
    acquire_step: int = 0
    mismatches: int = 0
    window_sum: int = 0
    window_words: int = 0
    window_net: int = 0
    hold: int = 0
    hop_threshold: int = 0
    hop: int = 0
    preset: int = 0


class Monitor:
    """Records the loop's registers after every rising edge of clk_word.

    preset marks an edge before which div_rst forced the freeze while the
    clock was stopped, so that the edge saw the loop frozen.
    """

    def __init__(self, dut):
        self.dut = dut
        self.edges = []
        self.preset = False

    async def watch_preset(self):
        while True:
            await FallingEdge(self.dut.sequencer.freeze_reset_n)
            self.preset = True

    async def run(self):
        dut = self.dut
        handles = (dut.word_data, dut.word_edges, dut.vote.last_data, dut.vote.last_edge,
                   dut.early_count, dut.late_count, dut.filter.phase, dut.integral, dut.code_i,
                   dut.freeze, dut.freeze_ack, dut.acquire, dut.kp_acq_shift, dut.kp_track_shift,
                   dut.ki_shift, dut.override_enable, dut.override_code, dut.therm_i, dut.sign_i,
                   dut.therm_q, dut.sign_q, dut.applied_i, dut.applied_q, dut.lock, dut.error_count,
                   dut.acquire_step, dut.mismatch_count, dut.filter.window_sum, dut.filter.window_words,
                   dut.filter.window_net, dut.filter.hold, dut.hop_threshold, dut.filter.hop)
        while True:
            await RisingEdge(dut.clk_word)
            await ReadOnly()
            values = [int(handle.value) for handle in handles]
            (word_data, word_edges, last_data, last_edge, early, late, phase, integral, code_i,
             freeze, freeze_ack, acquire, kp_acq, kp_track, ki, override_enable, override_code,
             therm_i, sign_i, therm_q, sign_q, applied_i, applied_q, lock, error_count, acquire_step,
             mismatches, window_sum, window_words, window_net, hold, hop_threshold, hop) = values
            self.edges.append(Edge(
                int(get_sim_time("ps")), word_data, word_edges, last_data, last_edge,
                early, late, phase, signed(integral, 16), code_i, freeze, freeze_ack, acquire,
                kp_acq, kp_track, ki, override_enable, override_code,
                (tuple(bits(therm_i, 16)), tuple(bits(sign_i, 2))),
                (tuple(bits(therm_q, 16)), tuple(bits(sign_q, 2))),
                applied_i, applied_q, lock, error_count, acquire_step,
                mismatches, window_sum, window_words, signed(window_net, 5), hold, hop_threshold, hop,
                int(self.preset)))
            self.preset = False


# ------------------------------------------------------------------------------
# Scoreboard: every update against the loop contract
# ------------------------------------------------------------------------------

class OneLine:
    """One-line-per-update and quadrature rules, summed over every case."""

    def __init__(self):
        self.updates = 0
        self.boundary_steps = set()    # (slice, boundary code, +1 or -1)
        self.violations = 0
        self.messages = []

    def _fail(self, text):
        self.violations += 1
        if len(self.messages) < 20:
            self.messages.append(text)
        log.error("one-line rule: %s", text)

    def add(self, case, edges):
        for before, after in zip(edges, edges[1:]):
            if before.freeze or after.preset:
                continue
            self.updates += 1
            slices = (("I", before.lines_i, after.lines_i, before.applied_i, before.code_i),
                      ("Q", before.lines_q, after.lines_q, before.applied_q, (before.code_i + 16) % 64))
            for name, old, new, applied, target in slices:
                changed = reference.changed_lines(old, new)
                if len(changed) > 1:
                    self._fail(f"{case} at {after.time / 1e3:.1f} ns: slice {name} changed {', '.join(changed)} in one update")
                for line in changed:
                    if line.startswith("sign"):
                        pair = int(line[5])
                        if reference.pair_carries_unit(old, pair) or reference.pair_carries_unit(new, pair):
                            self._fail(f"{case} at {after.time / 1e3:.1f} ns: slice {name} changed {line} while its pair carried a unit")
                        boundary = reference.code_of_lines(old)
                        direction = 1 if (target - applied) % 64 <= 32 else -1
                        self.boundary_steps.add((name, boundary, direction))
            code_i = reference.code_of_lines(after.lines_i)
            code_q = reference.code_of_lines(after.lines_q)
            if code_i is None or code_q is None:
                self._fail(f"{case} at {after.time / 1e3:.1f} ns: lines carry weights of no code")
                continue
            settled = (after.lines_i == reference.lines_of(after.applied_i)
                       and after.lines_q == reference.lines_of(after.applied_q)
                       and after.applied_i == after.code_i)
            offset = (code_q - code_i) % 64
            if settled and (offset != 16 or (after.applied_q - after.applied_i) % 64 != 16):
                self._fail(f"{case} at {after.time / 1e3:.1f} ns: Q slice at code {code_q} with I at {code_i}")
            elif not settled and offset not in (15, 16, 17):
                self._fail(f"{case} at {after.time / 1e3:.1f} ns: Q slice {offset} codes from I during a step")


ONE_LINE = OneLine()


def score(checks, edges, one_line=ONE_LINE):
    """Checks every recorded update of ee_vote, cdr_filter and pi_code."""
    differences = {"vote": 0, "filter": 0, "detector": 0, "freeze_ack": 0, "pi_code": 0}
    first = {}
    for before, after in zip(edges, edges[1:]):
        frozen = before.freeze or after.preset
        data = bits(before.word_data, 16)
        edge_bits = bits(before.word_edges, 16)
        expected = (*reference.votes(data, edge_bits, before.last_data, before.last_edge),
                    reference.mismatches(data, edge_bits, before.last_data, before.last_edge))
        if ((after.early, after.late, after.mismatches) != expected or after.last_data != data[15]
                or after.last_edge != edge_bits[15]):
            differences["vote"] += 1
            first.setdefault("vote", f"at {after.time / 1e3:.1f} ns counts {after.early}/{after.late}/{after.mismatches}, "
                                     f"expected {expected[0]}/{expected[1]}/{expected[2]}")

        window = (before.window_sum, before.window_words, before.window_net)
        hold = before.hold
        hop = False
        if frozen:
            expected = (before.phase, before.integral)
        elif before.override_enable:
            expected = (before.override_code << reference.FRACTION, before.integral)
            window, hold = (0, 0, 0), 0
        else:
            hop, window, hold = reference.detector_step(window, hold, before.early, before.late, before.mismatches,
                                                        bool(before.acquire), before.hop_threshold)
            kp = before.kp_acq + before.acquire_step if before.acquire else before.kp_track
            expected = reference.filter_step(before.phase, before.integral, before.early, before.late, kp, before.ki,
                                             hold=bool(before.acquire), hop=hop, vote_held=before.hold != 0)
        if (after.phase, after.integral) != expected:
            differences["filter"] += 1
            first.setdefault("filter", f"at {after.time / 1e3:.1f} ns phase/integral {after.phase}/{after.integral}, expected {expected[0]}/{expected[1]}")
        if after.code_i != after.phase >> reference.FRACTION:
            differences["filter"] += 1
        if (after.window_sum, after.window_words, after.window_net) != window or after.hold != hold or bool(before.hop) != hop:
            differences["detector"] += 1
            first.setdefault("detector", f"at {after.time / 1e3:.1f} ns window {after.window_sum}/{after.window_words}/"
                                         f"{after.window_net}, hold {after.hold}, hop {before.hop}, expected {window}, "
                                         f"{hold} and {hop}")

        if after.freeze_ack != frozen:
            differences["freeze_ack"] += 1
            first.setdefault("freeze_ack", f"at {after.time / 1e3:.1f} ns freeze_ack {after.freeze_ack} after freeze {frozen}")

        if frozen:
            expected_i = (before.applied_i, before.lines_i)
            expected_q = (before.applied_q, before.lines_q)
        else:
            expected_i = reference.pi_step(before.applied_i, before.lines_i, before.code_i)
            expected_q = reference.pi_step(before.applied_q, before.lines_q, (before.code_i + 16) % 64)
        if (after.applied_i, after.lines_i) != expected_i or (after.applied_q, after.lines_q) != expected_q:
            differences["pi_code"] += 1
            first.setdefault("pi_code", f"at {after.time / 1e3:.1f} ns slice codes {after.applied_i}/{after.applied_q}, "
                                        f"expected {expected_i[0]}/{expected_q[0]}")

    for block, count in differences.items():
        checks.check(count == 0, f"{block} against the loop contract: {count} of {max(len(edges) - 1, 0)} "
                                 f"updates differ{', first ' + first[block] if block in first else ''}")
    one_line.add(checks.name, edges)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, dut, front_end, checks, r_ext=100.0):
        self.dut = dut
        self.checks = checks
        self.monitor = Monitor(dut)
        self.lane = Lane(dut, front_end, self.monitor, r_ext)
        self.registers = RegisterPort(dut)
        self.tasks = []
        self.events = []           # (time ps, output, new value)

    async def reset(self, hold_ps=RESET_PS):
        """Reset with clk_ref running from the start and the lane dark."""
        dut = self.dut
        self.end_segment()
        dut.rst_n.value = 0
        dut.cal_hi.value = 0
        self.tasks.append(Clock(dut.clk_ref, CLK_REF_PERIOD_PS, "ps").start())
        await Timer(hold_ps, "ps")
        await FallingEdge(dut.clk_ref)
        self.check_reset_outputs()
        dut.rst_n.value = 1
        self.released_at = int(get_sim_time("ps"))
        coroutines = [self.lane.run(), self.lane.comparator(), self.monitor.run(), self.monitor.watch_preset()]
        coroutines += [self.watch(name) for name in ("en_bias", "en_clk", "div_rst", "freeze_ack")]
        for coroutine in coroutines:
            self.tasks.append(cocotb.start_soon(coroutine))

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await ValueChange(signal)
            self.events.append((int(get_sim_time("ps")), name, str(signal.value)))

    def event_times(self, name, value, after=0):
        return [time for time, output, level in self.events if output == name and level == value and time >= after]

    def check_reset_outputs(self):
        dut = self.dut
        self.checks.check(str(dut.en_bias.value) == "0", "en_bias low in reset")
        self.checks.check(str(dut.en_clk.value) == "0", "en_clk low in reset")
        self.checks.check(str(dut.div_rst.value) == "1", "div_rst high in reset")
        self.checks.check(dut.therm_i.value.is_resolvable and int(dut.therm_i.value) == 0
                          and int(dut.sign_i.value) == 0, "I lines at code 0 in reset")
        self.checks.check(dut.therm_q.value.is_resolvable and int(dut.therm_q.value) == 0xFFFF
                          and int(dut.sign_q.value) == 1, "Q lines at code 16 in reset")

    def state(self):
        return int(self.dut.sequencer.state.value)

    async def wait_for(self, condition, limit_ps, what):
        """Polls every clk_ref cycle; a timeout is a failed check, returned as False."""
        waited = 0
        while not condition():
            await Timer(CLK_REF_PERIOD_PS, "ps")
            waited += CLK_REF_PERIOD_PS
            if waited > limit_ps:
                self.checks.check(False, f"{what} within {limit_ps / 1e3:.0f} ns")
                return False
        return True

    async def words(self, count):
        await Timer(count * WORD_PS, "ps")

    def unfrozen_from(self, index=0):
        """Index of the first recorded edge at or after index that followed an update."""
        edges = self.monitor.edges
        for position in range(max(index, 1), len(edges)):
            if not edges[position - 1].freeze:
                return position
        return None

    def end_segment(self):
        """Stops the coroutines of one reset and scores its updates."""
        for task in self.tasks:
            task.cancel()
        self.tasks = []
        if self.monitor.edges:
            score(self.checks, self.monitor.edges)
            if os.environ.get("LOGIC_DUMP"):
                self.dump()
        self.monitor.edges = []
        self.monitor.preset = False
        self.events = []
        self.lane.calls_before_edge = []
        self.lane.lines_given = []

    def dump(self):
        """Writes the recorded word clocks of this reset for inspection."""
        folder = Path(os.environ.get("LOGIC_RESULTS", "."))
        self.segments = getattr(self, "segments", 0) + 1
        rows = [[edge.time, edge.code_i, edge.applied_i, edge.applied_q, edge.integral, edge.freeze,
                 edge.acquire, edge.early, edge.late, edge.lock, edge.error_count, edge.word_data]
                for edge in self.monitor.edges]
        path = folder / f"{self.checks.name}.{self.segments}.edges.json"
        path.write_text(json.dumps({"columns": ["time", "code_i", "applied_i", "applied_q", "integral",
                                                "freeze", "acquire", "early", "late", "lock",
                                                "error_count", "word_data"],
                                    "events": self.events, "rows": rows}))

    def finish(self):
        self.end_segment()
