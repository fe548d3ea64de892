# ------------------------------------------------------------------------------
# rx_logic_cases.py  Self-checking cases of rx_logic around the model
# ------------------------------------------------------------------------------

import re
import statistics
import traceback

import cocotb
from cocotb.utils import get_sim_time

import reference
from bench import (BIAS, CALIBRATE, CLEAR_ERRORS, CLK_REF_PERIOD_PS, FREEZE, IDLE, IDLE_REQUEST, ONE_LINE,
                   PRBS31, RECAL_AT_WAKE, RESTART, RUN, WORD_PS, Bench, Checks)
from reference import replica_ohms, transition_code
from bonedge.model import loop as model_loop
from bonedge.model.loop import FrontEnd

# The bench hands the lines held before edge n to the front end for the word
# that the gearbox presents at edge n+1, one edge later than the model loop
# does, so the bench's front end carries one word less of the latency.
CAPTURE_WORDS     = 1
FRONT_END_LATENCY = model_loop.FRONT_END_WORDS

LOCK_BOUND_WORDS  = 160       # first loop update to the checker's lock
RELOCK_BOUND      = 64        # word clocks from the wake request
SETTLED_CODES     = 2         # lock dither allowed around the final code
BRINGUP_SETTLE    = 64
FROZEN_WORDS      = model_loop.LATENCY_WORDS - 1   # whole word clocks before the freeze is lifted


def front_end(**options):
    options.setdefault("latency_words", FRONT_END_LATENCY - CAPTURE_WORDS)
    return FrontEnd(**options)


class Case:
    """Runs one case and writes its result, finished or not."""

    def __init__(self, dut, test, r_ext=100.0, **front_end_options):
        self.checks = Checks(test)
        self.bench = Bench(dut, front_end(**front_end_options), self.checks, r_ext)

    async def __aenter__(self):
        return self.bench, self.checks

    async def __aexit__(self, kind, error, trace):
        try:
            self.bench.finish()
        finally:
            detail = None if error is None else "".join(traceback.format_exception(kind, error, trace))
            if error is not None:
                self.checks.failed += 1
            self.checks.write(finished=error is None, error=detail)
        return False


# ------------------------------------------------------------------------------
# Shared steps
# ------------------------------------------------------------------------------

async def bring_up(bench, control=PRBS31, cal_timing=None):
    """Reset, set the pattern during bias settle, and wait for the loop to run."""
    await bench.reset()
    await bench.registers.write("control", control)
    if cal_timing is not None:
        await bench.registers.write("cal_timing", cal_timing)
    return await bench.wait_for(lambda: bench.state() == RUN, 4000 * CLK_REF_PERIOD_PS,
                                "sequencer reaches RUN after bring-up")


async def wait_lock(bench, checks):
    """Indices of the first updated edge and of the first edge with the checker locked."""
    if not await bench.wait_for(lambda: bench.unfrozen_from() is not None, 2000 * WORD_PS, "first loop update"):
        return None, None
    first = bench.unfrozen_from()
    ok = await bench.wait_for(lambda: any(edge.lock for edge in bench.monitor.edges[first:]),
                              (LOCK_BOUND_WORDS + 8) * WORD_PS, "checker lock")
    if not ok:
        return first, None
    edges = bench.monitor.edges
    locked = next(index for index in range(first, len(edges)) if edges[index].lock)
    checks.check(locked - first <= LOCK_BOUND_WORDS,
                 f"lock {locked - first} word clocks after the first update, bound {LOCK_BOUND_WORDS}")
    return first, locked


def stream_errors(edges, start, stop=None, pattern="prbs31"):
    """Pattern errors in the words the loop received, resynchronised at start."""
    monitor = reference.PrbsMonitor(pattern)
    errors = 0
    for edge in edges[start:stop]:
        count = monitor.word(reference_bits(edge.word_data))
        errors += max(count, 0)
    return errors


def reference_bits(value):
    return [(value >> index) & 1 for index in range(16)]


def unwrap(codes):
    out = [codes[0]]
    for code in codes[1:]:
        step = (code - out[-1]) % 64
        out.append(out[-1] + (step - 64 if step > 32 else step))
    return out


def settled_code(edges):
    return statistics.median_low(edge.code_i for edge in edges)


async def status(bench):
    value = await bench.registers.read("status")
    return {"done": value & 1, "fail": (value >> 1) & 1, "timed_out": (value >> 2) & 1,
            "lock": (value >> 3) & 1, "idle": (value >> 4) & 1, "acquire": (value >> 5) & 1,
            "handshake_timeout": (value >> 6) & 1, "state": (value >> 8) & 0xF}


# ------------------------------------------------------------------------------
# 1. Bring-up from reset
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_01_bring_up(dut):
    async with Case(dut, "case_01_bring_up", ppm=0.0, seed=11, initial_phase_ui=0.3) as (bench, checks):
        await bench.reset()
        release = bench.released_at
        await bench.registers.write("control", PRBS31)
        await bench.wait_for(lambda: bench.state() == RUN, 4000 * CLK_REF_PERIOD_PS, "sequencer reaches RUN")

        # Bias, calibration and clocks in order
        bias_on = bench.event_times("en_bias", "1")
        clock_on = bench.event_times("en_clk", "1")
        checks.check(bias_on and bias_on[0] - release <= 4 * CLK_REF_PERIOD_PS,
                     "en_bias raised within four clk_ref cycles of reset release")
        strobes = [time for time, _, _ in bench.lane.strobes]
        checks.check(bool(strobes), "calibration strobes the comparator")
        if bias_on and strobes:
            checks.check(strobes[0] - bias_on[0] >= BRINGUP_SETTLE * CLK_REF_PERIOD_PS,
                         f"first strobe {(strobes[0] - bias_on[0]) / CLK_REF_PERIOD_PS:.1f} clk_ref cycles after en_bias, "
                         f"at least {BRINGUP_SETTLE}")
        if clock_on and strobes:
            checks.check(clock_on[0] > strobes[-1], "en_clk raised after the last strobe")
        result = await status(bench)
        expected = max(transition_code(bench.lane.r_ext), 0)
        trim = int(dut.trim.value)
        checks.check(result["done"] and not result["fail"] and not result["timed_out"],
                     f"calibration done without failure, status {result}")
        checks.check(trim == expected, f"trim {trim}, expected {expected} for {bench.lane.r_ext} ohm")
        checks.figure("trim", trim)

        # Freeze released at least four whole word clocks after the clocks start
        first, locked = await wait_lock(bench, checks)
        if first is not None and clock_on:
            checks.check(bench.monitor.edges[0].time > clock_on[0], "first word clock after en_clk")
            checks.check(first - 1 >= FROZEN_WORDS,
                         f"{first - 1} whole word clocks ran before the freeze was lifted, at least {FROZEN_WORDS}")

        # Lock, then PRBS31 with no error
        if locked is not None:
            checks.figure("words_to_lock", locked - first)
            await bench.words(1500)
            edges = bench.monitor.edges
            errors = stream_errors(edges, locked)
            checks.check(errors == 0, f"{errors} pattern errors in {16 * (len(edges) - locked)} bits after lock")
            count = await bench.registers.read("errors")
            checks.check(count == 0, f"error counter {count} after lock")
            result = await status(bench)
            checks.check(result["lock"] == 1 and result["state"] == RUN, f"status after lock {result}")
            checks.figure("locked_code", settled_code(edges[-500:]))
            # Acquire gears, one shift more each, then track
            words = model_loop.ACQUIRE_WORDS
            gears = [gear for gear, length in enumerate(model_loop.ACQUIRE_GEARS) for _ in range(length)]
            window = edges[first - 1:first + words + 8]
            acquire = [edge.acquire for edge in window]
            steps = [edge.acquire_step for edge in window[:words]]
            checks.check(acquire[:words] == [1] * words and acquire[words] == 0,
                         f"acquire for the first {words} updates, got {sum(acquire)} of {len(acquire)}")
            checks.check(steps == gears, f"acquire gears {model_loop.ACQUIRE_GEARS} words long, got {steps}")
            checks.figure("bits_after_lock", 16 * (len(edges) - locked))


# ------------------------------------------------------------------------------
# 2, 3. Tracking a frequency offset
# ------------------------------------------------------------------------------

async def track(dut, name, ppm, seed):
    async with Case(dut, name, ppm=ppm, seed=seed, initial_phase_ui=0.1) as (bench, checks):
        await bring_up(bench)
        first, locked = await wait_lock(bench, checks)
        if locked is None:
            return
        await bench.words(2600)
        edges = bench.monitor.edges
        tracked = edges[locked:]
        checks.check(len(tracked) >= 2000, f"{len(tracked)} word clocks tracked after lock, at least 2000")
        errors = stream_errors(edges, locked)
        checks.check(errors == 0, f"{errors} pattern errors in {16 * len(tracked)} bits after lock")
        count = await bench.registers.read("errors")
        checks.check(count == 0, f"error counter {count} after lock")

        # The code follows the far end: it falls for a faster far end
        window = edges[locked + 200:]
        codes = unwrap([edge.code_i for edge in window])
        slope = (codes[-1] - codes[0]) / (len(codes) - 1)
        expected = -ppm * 1e-6 * 16 * 32
        checks.check(slope * expected > 0, f"code moves {slope:+.4f} codes a word, expected sign of {expected:+.4f}")
        checks.check(abs(slope - expected) <= 0.1 * abs(expected),
                     f"code slope {slope:+.4f} codes a word within 10 % of {expected:+.4f}")
        integral = statistics.mean(edge.integral for edge in window) / 4096
        checks.check(abs(integral - expected) <= 0.2 * abs(expected),
                     f"integral {integral:+.4f} codes a word within 20 % of {expected:+.4f}")
        checks.figure("ppm_tracked", round(-slope / (16 * 32) * 1e6, 1))
        checks.figure("bits_after_lock", 16 * len(tracked))


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_02_track_plus_300ppm(dut):
    await track(dut, "case_02_track_plus_300ppm", 300.0, 21)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_03_track_minus_300ppm(dut):
    await track(dut, "case_03_track_minus_300ppm", -300.0, 31)


# ------------------------------------------------------------------------------
# 4. Idle and wake at several code phases
# ------------------------------------------------------------------------------

IDLE_WORDS = 40
IDLE_ENTRIES = 32
CROSSING_GAINS = 0x700        # kp_track_shift 0, ki_shift 7
PHASES = ("mid_quadrant", "boundary", "crossing", "wrap")


def settled_slices(edge):
    return (edge.lines_i == reference.lines_of(edge.applied_i)
            and edge.lines_q == reference.lines_of(edge.applied_q))


def phase_of(edge):
    """Where the interpolator stood when it froze."""
    if not settled_slices(edge):
        return "crossing"
    if edge.applied_i % 16 == 0:
        return "boundary"
    if edge.applied_i in (61, 62, 63, 1, 2, 3):
        return "wrap"
    if 5 <= edge.applied_i % 16 <= 11:
        return "mid_quadrant"
    return "other"


def triggers(edge):
    """Phases worth an idle request now, given the freeze lands a few words later."""
    found = set()
    if edge.code_i % 16 == 8:
        found.add("mid_quadrant")
    if edge.code_i % 16 == 0:
        found.update(("boundary", "crossing"))
    if edge.code_i in (62, 63, 1, 2):
        found.add("wrap")
    return found


def circular_distance(a, b, period=64):
    step = (a - b) % period
    return min(step, period - step)


# Lock points repeat every UI, so a loop may settle 32 codes from where it was.
LOCK_PERIOD = 32


async def idle_and_wake(bench, checks, control, label, idle_words=IDLE_WORDS, check_relock=True, while_idle=None):
    """One idle entry and wake; returns (frozen edge, relock word clocks).

    while_idle is called once the clocks have stopped, and bench.released
    keeps the index of the first updated edge after the wake.
    """
    dut = bench.dut
    edges = bench.monitor.edges
    errors_before = int(dut.error_count.value)
    trim_before = int(dut.trim.value)
    request_index = len(edges)
    request_time = get_sim_time("ps")
    await bench.registers.write("control", control | IDLE_REQUEST)
    if not await bench.wait_for(lambda: bench.state() == IDLE, 400 * CLK_REF_PERIOD_PS, f"{label}: idle reached"):
        return None, None

    # Frozen state and the order of the handshake
    frozen_index = next((index for index in range(request_index, len(edges)) if edges[index].freeze), None)
    if not checks.check(frozen_index is not None, f"{label}: freeze reached clk_word"):
        return None, None
    frozen = edges[frozen_index]
    acknowledged = next(edge.time for edge in edges[frozen_index:] if edge.freeze_ack)
    clock_off = bench.event_times("en_clk", "0", after=request_time)
    bias_off = bench.event_times("en_bias", "0", after=request_time)
    divider_held = bench.event_times("div_rst", "1", after=request_time)
    checks.check(clock_off and clock_off[0] > acknowledged,
                 f"{label}: en_clk lowered after freeze_ack rose")
    checks.check(bias_off and clock_off and bias_off[0] > clock_off[0], f"{label}: en_bias lowered after en_clk")
    checks.check(divider_held and clock_off and divider_held[0] > clock_off[0], f"{label}: divider held after en_clk fell")

    # Held through idle, clocks stopped
    edges_at_idle = len(edges)
    if while_idle is not None:
        while_idle()
    await bench.words(idle_words)
    checks.check(len(edges) == edges_at_idle, f"{label}: no word clock while idle")
    checks.check(int(dut.trim.value) == trim_before, f"{label}: trim held through idle")

    # Wake and relock
    await bench.registers.write("control", control)
    wake_time = get_sim_time("ps") - CLK_REF_PERIOD_PS // 2
    restart = len(edges)
    if not await bench.wait_for(lambda: bench.unfrozen_from(restart + 1) is not None, 200 * WORD_PS,
                                f"{label}: loop released after wake"):
        return frozen, None
    released = bench.unfrozen_from(restart + 1)
    bench.released = released
    checks.check(released - 1 - restart >= FROZEN_WORDS,
                 f"{label}: {released - 1 - restart} whole word clocks frozen at wake, at least {FROZEN_WORDS}")
    held = edges[frozen_index:released]
    checks.check(all(edge.phase == frozen.phase and edge.integral == frozen.integral
                     and edge.lines_i == frozen.lines_i and edge.lines_q == frozen.lines_q
                     and edge.applied_i == frozen.applied_i and edge.applied_q == frozen.applied_q
                     for edge in held),
                 f"{label}: phase, integral, codes and lines held from freeze to release")
    checks.check(int(dut.trim.value) == trim_before or bool(control & RECAL_AT_WAKE), f"{label}: trim kept at wake")

    # Relocked from the word after which the checker stays locked and the
    # received words break the pattern no more.
    await bench.words(250)
    relock_words = relock_after(bench, checks, label, restart, wake_time)
    if check_relock and relock_words is not None:
        checks.check(relock_words <= RELOCK_BOUND,
                     f"{label}: relock {relock_words:.1f} word clocks after the wake request, bound {RELOCK_BOUND}")
    checks.check(int(dut.error_count.value) == errors_before,
                 f"{label}: checker counted {int(dut.error_count.value) - errors_before} errors across idle")
    checks.check(int(dut.lock.value) == 1, f"{label}: checker locked after wake")
    return frozen, relock_words


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_04_idle_wake(dut):
    async with Case(dut, "case_04_idle_wake", ppm=-100.0, seed=41, initial_phase_ui=0.2) as (bench, checks):
        await bring_up(bench)
        first, locked = await wait_lock(bench, checks)
        if locked is None:
            return
        needed = set(PHASES)
        worst = 0.0
        for attempt in range(IDLE_ENTRIES):
            if not needed:
                break

            # The tracking gain moves the code too rarely for the freeze to
            # land inside a boundary step, so the last entries dither more.
            if needed == {"crossing"} and int(dut.kp_track_shift.value) != CROSSING_GAINS >> 4 & 0xF:
                await bench.registers.write("gains", CROSSING_GAINS)
                await bench.words(200)
            edges = bench.monitor.edges
            if not await bench.wait_for(lambda: triggers(edges[-1]) & needed, 1400 * WORD_PS,
                                        f"code reaches a phase still needed ({', '.join(sorted(needed))})"):
                break
            frozen, relock = await idle_and_wake(bench, checks, PRBS31, f"idle entry {attempt + 1}")
            if frozen is None:
                break
            phase = phase_of(frozen)
            relock_text = "none" if relock is None else f"{relock:.1f}"
            checks.figure(f"entry_{attempt + 1}", f"{phase} at code {frozen.applied_i}, relock {relock_text}")
            needed.discard(phase)
            if relock is not None:
                worst = max(worst, relock)
        checks.check(not needed, f"idle entered at every phase, missing {', '.join(sorted(needed)) or 'none'}")
        checks.figure("relock_word_clocks", round(worst, 1))


# ------------------------------------------------------------------------------
# 5. Register overrides and readback
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_05_registers(dut):
    async with Case(dut, "case_05_registers", ppm=0.0, seed=51, initial_phase_ui=0.4) as (bench, checks):
        registers = bench.registers
        await bench.reset()

        # Reset values
        expected = {"control": 0, "gains": 0x830, "code_override": 0, "trim_override": 0x10,
                    "cal_timing": (1023 << 16) | 8, "hop": model_loop.HOP_THRESHOLD}
        for name, value in expected.items():
            read = await registers.read(name)
            checks.check(read == value, f"{name} resets to {value:#x}, read {read:#x}")
        await registers.write("control", PRBS31)
        await bench.wait_for(lambda: bench.state() == RUN, 4000 * CLK_REF_PERIOD_PS, "sequencer reaches RUN")
        first, locked = await wait_lock(bench, checks)
        if locked is None:
            return
        await bench.words(100)
        lock_code = settled_code(bench.monitor.edges[-50:])
        calibrated = int(dut.trim.value)

        # Gains reach clk_word
        await registers.write("gains", 0x931)
        read = await registers.read("gains")
        checks.check(read == 0x931, f"gains read back {read:#x}")
        await bench.words(20)
        checks.check((int(dut.kp_acq_shift.value), int(dut.kp_track_shift.value), int(dut.ki_shift.value)) == (1, 3, 9),
                     "gains applied on clk_word")
        await bench.words(200)
        await registers.write("gains", 0x830)

        # Hop threshold reaches clk_word, and 0 turns the hop off
        await registers.write("hop", 0x7F)
        read = await registers.read("hop")
        checks.check(read == 0x3F, f"hop threshold read back {read:#x} after writing 0x7f")
        await bench.words(20)
        checks.check(int(dut.hop_threshold.value) == 0x3F, "hop threshold applied on clk_word")
        await registers.write("hop", 0)
        await bench.words(20)
        checks.check(int(dut.hop_threshold.value) == 0, "hop threshold 0 applied on clk_word")
        await registers.write("hop", model_loop.HOP_THRESHOLD)

        # Code override, and the loop back to lock after it
        target = (lock_code + 24) % 64
        await registers.write("code_override", (1 << 8) | target)
        read = await registers.read("code_override")
        checks.check(read == (1 << 8) | target, f"code override read back {read:#x}")
        await bench.words(80)
        edge = bench.monitor.edges[-1]
        checks.check(edge.code_i == target and edge.lines_i == reference.lines_of(target)
                     and edge.lines_q == reference.lines_of((target + 16) % 64),
                     f"override code {target} reached by code_i {edge.code_i} and both slices")
        codes = await registers.read("codes")
        checks.check(codes & 0x3F == target and (codes >> 16) & 0x3F == target and (codes >> 24) & 0x3F == (target + 16) % 64,
                     f"codes register {codes:#x} reads code_i and both applied codes at {target}")
        integral = await registers.read("integral")
        integral = integral - (1 << 32) if integral >> 31 else integral
        checks.check(integral == edge.integral, f"integral register {integral}, loop holds {edge.integral}")
        await registers.write("code_override", 0)
        await bench.words(300)
        back = settled_code(bench.monitor.edges[-100:])
        checks.check(circular_distance(back, lock_code, LOCK_PERIOD) <= SETTLED_CODES,
                     f"loop back at code {back} after the override, locked at {lock_code} (or 32 codes on)")

        # Trim override
        await registers.write("trim_override", (1 << 8) | 5)
        await bench.words(2)
        checks.check(int(dut.trim.value) == 5, f"trim override drives trim 5, got {int(dut.trim.value)}")
        codes = await registers.read("codes")
        checks.check((codes >> 8) & 0x1F == 5, f"codes register trim {(codes >> 8) & 0x1F}, expected 5")
        await registers.write("trim_override", 0x10)
        await bench.words(2)
        checks.check(int(dut.trim.value) == calibrated, "trim back to the calibrated code")

        # Error counter: three inverted bits counted once each, then cleared. The
        # override above sampled on the transitions, so the count starts from there.
        await bench.wait_for(lambda: int(dut.lock.value) == 1, 400 * WORD_PS, "checker locked")
        before = await registers.read("errors")
        call = bench.lane.calls + 3
        bench.lane.flips[call] = (2, 7, 12)
        await bench.words(20)
        count = await registers.read("errors") - before
        checks.check(count == 3, f"three inverted bits read as {count} errors")
        await registers.write("control", PRBS31 | CLEAR_ERRORS)
        await bench.words(40)
        count = await registers.read("errors")
        checks.check(count == 0, f"errors cleared, read {count}")

        result = await status(bench)
        checks.check(result == {"done": 1, "fail": 0, "timed_out": 0, "lock": 1, "idle": 0, "acquire": 0,
                                "handshake_timeout": 0, "state": RUN},
                     f"status while tracking {result}")
        read = await registers.read("control")
        checks.check(read == PRBS31, f"control read back {read:#x}")

        # Recalibration at wake, against a changed termination
        await registers.write("cal_timing", (500 << 16) | 12)
        read = await registers.read("cal_timing")
        checks.check(read == (500 << 16) | 12, f"cal_timing read back {read:#x}")
        strobes = len(bench.lane.strobes)
        await registers.write("control", PRBS31 | RECAL_AT_WAKE | IDLE_REQUEST)
        await bench.wait_for(lambda: bench.state() == IDLE, 400 * CLK_REF_PERIOD_PS, "idle reached")
        result = await status(bench)
        checks.check(result["idle"] == 1 and result["state"] == IDLE, f"status in idle {result}")
        bench.lane.r_ext = 90.0
        await registers.write("control", PRBS31 | RECAL_AT_WAKE)
        await bench.wait_for(lambda: bench.state() == RUN, 2000 * CLK_REF_PERIOD_PS, "RUN after wake")
        checks.check(len(bench.lane.strobes) > strobes, "calibration ran at wake")
        expected_trim = max(transition_code(90.0), 0)
        checks.check(int(dut.trim.value) == expected_trim, f"trim {int(dut.trim.value)} after recalibration, expected {expected_trim}")
        await bench.words(200)
        checks.check(int(dut.lock.value) == 1, "locked after recalibration at wake")

        # Restart runs the whole bring-up again
        strobes = len(bench.lane.strobes)
        bench.lane.r_ext = 100.0
        await registers.write("control", PRBS31 | RESTART)
        await bench.wait_for(lambda: bench.state() == BIAS, 400 * CLK_REF_PERIOD_PS, "restart reaches bias settle")
        await bench.wait_for(lambda: bench.state() == RUN, 2000 * CLK_REF_PERIOD_PS, "RUN after restart")
        checks.check(len(bench.lane.strobes) > strobes, "calibration ran at restart")
        checks.check(int(dut.trim.value) == calibrated, "trim back at its first code after restart")
        await bench.words(200)
        checks.check(int(dut.lock.value) == 1, "locked after restart")


# ------------------------------------------------------------------------------
# 6, 7. Calibration at and beyond the rails
# ------------------------------------------------------------------------------

def ohms_between(low_code, high_code):
    """Termination halfway in conductance between two neighbouring codes."""
    return 2.0 / (1.0 / replica_ohms(low_code) + 1.0 / replica_ohms(high_code))


async def calibration(bench, checks, r_ext, trim, fail, timed_out=False, cal_timing=None, lock=False):
    label = f"{r_ext:.1f} ohm"
    bench.lane.r_ext = r_ext
    await bring_up(bench, cal_timing=cal_timing)
    result = await status(bench)
    checks.check(result["done"] == 1, f"{label}: calibration done")
    checks.check(result["fail"] == int(fail), f"{label}: fail {result['fail']}, expected {int(fail)}")
    checks.check(result["timed_out"] == int(timed_out), f"{label}: timed_out {result['timed_out']}, expected {int(timed_out)}")
    checks.check(int(bench.dut.trim.value) == trim, f"{label}: trim {int(bench.dut.trim.value)}, expected {trim}")
    checks.check(str(bench.dut.en_clk.value) == "1", f"{label}: clocks on after calibration")
    if lock:
        first, locked = await wait_lock(bench, checks)
        await bench.words(100)
        checks.check(int(bench.dut.trim.value) == trim, f"{label}: rail code kept while the loop runs")


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_06_calibration_inside_rails(dut):
    async with Case(dut, "case_06_calibration_inside_rails", seed=61) as (bench, checks):
        # The search keeps the highest code whose replica is above rext.
        await calibration(bench, checks, ohms_between(0, 1), trim=0, fail=False)
        await calibration(bench, checks, ohms_between(30, 31), trim=30, fail=False)
        await calibration(bench, checks, 100.0, trim=max(transition_code(100.0), 0), fail=False)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_07_calibration_beyond_rails(dut):
    async with Case(dut, "case_07_calibration_beyond_rails", seed=71) as (bench, checks):
        await calibration(bench, checks, replica_ohms(0) * 1.02, trim=0, fail=True)
        await calibration(bench, checks, replica_ohms(31) * 0.98, trim=31, fail=True)

        # Out of the trim range altogether: the loop still comes up on the rail code
        await calibration(bench, checks, 160.0, trim=0, fail=True, lock=True)
        await calibration(bench, checks, 60.0, trim=31, fail=True)

        # A search longer than its time-out
        await calibration(bench, checks, 100.0, trim=trim_after_timeout(100.0, 255, 1023),
                          fail=True, timed_out=True, cal_timing=(1023 << 16) | 255)


def trim_after_timeout(r_ext, settle, timeout):
    """Bits decided before the time-out, the bit under test dropped."""
    per_step = settle + 3        # settle, strobe, two synchroniser edges
    decided = min(timeout // per_step, 5)
    code = 0
    for bit in range(4, 4 - decided, -1):
        trial = code | (1 << bit)
        if replica_ohms(trial) > r_ext:
            code = trial
    return code


# ------------------------------------------------------------------------------
# 8. Bias off at reset
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_08_bias_off_at_reset(dut):
    async with Case(dut, "case_08_bias_off_at_reset", seed=81) as (bench, checks):
        await bench.reset(hold_ps=2_000_000)
        release = bench.released_at
        checks.check(bench.lane.running_calls == 0, "no clk_250 while reset holds the clocks off")

        # No register access: bring-up must start from clk_ref alone
        await bench.wait_for(lambda: bench.state() == RUN, 4000 * CLK_REF_PERIOD_PS, "sequencer reaches RUN unaided")
        bias_on = bench.event_times("en_bias", "1")
        clock_on = bench.event_times("en_clk", "1")
        checks.check(bias_on and bias_on[0] - release <= 4 * CLK_REF_PERIOD_PS,
                     "en_bias raised within four clk_ref cycles of reset release")
        strobes = [time for time, _, _ in bench.lane.strobes]
        checks.check(strobes and bias_on and strobes[0] - bias_on[0] >= BRINGUP_SETTLE * CLK_REF_PERIOD_PS,
                     "calibration after the bias settle")
        checks.check(clock_on and strobes and clock_on[0] > strobes[-1], "clocks on after calibration")
        await bench.words(60)
        edges = bench.monitor.edges
        checks.check(edges and clock_on and edges[0].time > clock_on[0], "no word clock before en_clk")
        checks.check(bench.lane.clock_starts and clock_on and bench.lane.clock_starts[0] >= clock_on[0],
                     "clk_250 starts only after en_clk")
        result = await status(bench)
        checks.check(result["state"] == RUN and result["done"] == 1, f"status after bring-up {result}")


# ------------------------------------------------------------------------------
# 9. RTL against the model's loop, word for word
# ------------------------------------------------------------------------------

MATCH_OPTIONS = {"ppm": 200.0, "seed": 91, "initial_phase_ui": 0.35}
MATCH_WORDS = 1200
MODEL_WARMUP = 6          # frozen model words before the release, enough to fill its vote pipeline


def load_model_state(model, edge):
    """The frozen registers of one recorded edge into the model loop."""
    model.cdr.phase, model.cdr.integral = edge.phase, edge.integral
    model.cdr.window_sum, model.cdr.window_words = edge.window_sum, edge.window_words
    model.cdr.window_net, model.cdr.hold = edge.window_net, edge.hold
    for slice_, applied, lines in ((model.slice_i, edge.applied_i, edge.lines_i),
                                   (model.slice_q, edge.applied_q, edge.lines_q)):
        slice_.applied = applied
        slice_.lines = list(lines[0]) + list(lines[1])


def compare_with_model(bench, checks, options, released, load_state=False):
    """code_i and both applied codes against the model loop from the release on; returns (compared, differing).

    The model's front end replays the lane's calls and far-end steps up to
    the release. load_state starts the model from the frozen registers, as
    at a wake, instead of from reset.
    """
    edges = bench.monitor.edges
    lane = bench.lane

    # Edge e presents the word of the call made before edge e-1.
    call_of_edge = {}
    for call, edge_index in enumerate(lane.calls_before_edge):
        call_of_edge.setdefault(edge_index + 1, call)
    first_call = call_of_edge[released] - MODEL_WARMUP
    steps = dict(lane.far_end_steps)
    checks.check(all(call < first_call for call in steps), "far-end steps all before the compared words")

    # The model's front end sees the same calls; its longer latency takes
    # each call's lines one call earlier.
    model_front_end = FrontEnd(latency_words=FRONT_END_LATENCY, **options)
    for call in range(first_call):
        if call in steps:
            model_front_end.initial_phase_ui = steps[call]
        model_front_end.word(*lane.lines_given[call + 1])
    model = model_loop.Loop(model_front_end)
    if load_state:
        load_model_state(model, edges[released - 1])
    model.run(MODEL_WARMUP, freeze=True)
    model_loop.acquire(model)
    compared = differing = 0
    first_difference = None
    for step, edge in enumerate(edges[released:], start=MODEL_WARMUP):
        if step >= len(model.records):
            model.step()
        record = model.records[step]
        compared += 1
        if (record.code_i, record.applied_i, record.applied_q) != (edge.code_i, edge.applied_i, edge.applied_q):
            differing += 1
            if first_difference is None:
                first_difference = (f"word {step - MODEL_WARMUP}: RTL code_i {edge.code_i} applied "
                                    f"{edge.applied_i}/{edge.applied_q}, model {record.code_i} applied "
                                    f"{record.applied_i}/{record.applied_q}")
    checks.check(differing == 0, f"{differing} of {compared} words differ from the model loop"
                                 f"{', first at ' + first_difference if first_difference else ''}")
    return compared, differing


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_09_model_match(dut):
    async with Case(dut, "case_09_model_match", **MATCH_OPTIONS) as (bench, checks):
        await bring_up(bench)
        if not await bench.wait_for(lambda: bench.unfrozen_from() is not None, 2000 * WORD_PS, "first loop update"):
            return
        await bench.words(MATCH_WORDS)
        compared, _ = compare_with_model(bench, checks, MATCH_OPTIONS, bench.unfrozen_from())
        checks.check(compared >= 1000, f"{compared} words compared with the model loop, at least 1000")
        checks.figure("words_compared", compared)


# ------------------------------------------------------------------------------
# 10. One line per update, over every case
# ------------------------------------------------------------------------------

JUMPS = (15, 17, 31, 33, 47, 49, 63, 1, 0, 48, 16, 32, 0, 47, 31, 15, 63)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_10_one_line(dut):
    async with Case(dut, "case_10_one_line", ppm=-300.0, seed=101) as (bench, checks):
        await bring_up(bench)
        first, locked = await wait_lock(bench, checks)

        # Overrides walk both slices across every boundary both ways.
        for target in JUMPS:
            await bench.registers.write("code_override", (1 << 8) | target)
            await bench.words(70)
            edge = bench.monitor.edges[-1]
            checks.check(edge.lines_i == reference.lines_of(target), f"I slice reaches override code {target}")
        await bench.registers.write("code_override", 0)
        await bench.words(400)
        bench.end_segment()

        checks.check(ONE_LINE.violations == 0,
                     f"{ONE_LINE.violations} updates broke the one-line rules: {'; '.join(ONE_LINE.messages[:5])}")
        checks.check(ONE_LINE.updates >= 10000, f"{ONE_LINE.updates} updates checked, at least 10000")
        every = {(name, boundary, direction) for name in "IQ" for boundary in (0, 16, 32, 48) for direction in (1, -1)}
        missing = sorted(every - ONE_LINE.boundary_steps)
        checks.check(not missing, f"boundary steps not seen: {missing}")
        checks.figure("updates", ONE_LINE.updates)


# ------------------------------------------------------------------------------
# 11. Wake at the anti-lock point
# ------------------------------------------------------------------------------

# The far end steps by nearly half a UI while the lane idles, as a long idle
# at a frequency offset would move it, so the loop wakes near the anti-lock
# point. The nominal front end gives few mismatches there, and whether a
# wake hops depends on the dither at the freeze, so the case idles again
# until one does.
ANTILOCK_OPTIONS = {"ppm": 0.0, "seed": 111, "initial_phase_ui": 0.6}
ANTILOCK_STEP_UI = 0.47
ANTILOCK_ENTRIES = 6
HOP_CODES        = 16


@cocotb.test(timeout_time=3, timeout_unit="ms")
async def case_11_antilock_wake(dut):
    async with Case(dut, "case_11_antilock_wake", **ANTILOCK_OPTIONS) as (bench, checks):
        await bring_up(bench)
        first, locked = await wait_lock(bench, checks)
        if locked is None:
            return
        await bench.words(300)
        edges = bench.monitor.edges
        checks.check(not any(edge.hop for edge in edges), "no hop at bring-up, which starts near lock")

        # Idle entries until a wake hops
        hops = []
        for entry in range(ANTILOCK_ENTRIES):
            frozen, relock = await idle_and_wake(bench, checks, PRBS31, f"anti-lock wake {entry + 1}",
                                                 while_idle=lambda: bench.lane.step_far_end(ANTILOCK_STEP_UI))
            if frozen is None or relock is None:
                return
            released = bench.released
            hops = [index for index in range(released - 1, len(edges) - 1) if edges[index].hop]
            checks.figure(f"entry_{entry + 1}", f"relock {relock:.1f}, hops {len(hops)}")
            if hops:
                break
        if not checks.check(len(hops) == 1, f"{len(hops)} hops after the last wake, expected 1"):
            return

        # One hop while acquiring, half a UI up
        before, after = edges[hops[0]], edges[hops[0] + 1]
        moved = (after.phase - before.phase - before.integral) % (64 << reference.FRACTION)
        checks.check(moved == HOP_CODES << reference.FRACTION,
                     f"hop moved the phase {moved / (1 << reference.FRACTION):.3f} codes besides the integral, "
                     f"expected +{HOP_CODES}")
        checks.check(before.acquire == 1, "hop while acquiring")
        checks.figure("hop_word_clocks", hops[0] + 1 - released)
        checks.figure("relock_word_clocks", round(relock, 1))

        # The loop of the model through the same wake, word for word
        compared, _ = compare_with_model(bench, checks, ANTILOCK_OPTIONS, released, load_state=True)
        checks.check(compared >= 200, f"{compared} words compared with the model loop, at least 200")
        checks.figure("words_compared", compared)


# ------------------------------------------------------------------------------
# 12, 13. clk_250 stopped
# ------------------------------------------------------------------------------

HANDSHAKE_WAIT = 64           # clk_ref cycles a handshake waits for its acknowledge


def level(signal):
    return str(signal.value)


def relock_after(bench, checks, label, restart, wake_time):
    """Word clocks from the wake to the word after which the checker stays locked and clean."""
    window = bench.monitor.edges[restart:]
    monitor = reference.PrbsMonitor("prbs31")
    flags = [max(monitor.word(reference_bits(edge.word_data)), 0) for edge in window]
    relock = len(window)
    for position in range(len(window) - 1, -1, -1):
        if flags[position] or not window[position].lock:
            break
        relock = position
    if not checks.check(relock < len(window) - 100, f"{label}: settles with at least 100 clean word clocks after"):
        return None
    return (window[relock].time - wake_time) / WORD_PS


async def stopped_request(bench, checks, label, control, state):
    """Writes control with clk_250 stopped and waits for state; True when reached after the freeze time-out."""
    dut = bench.dut
    request = get_sim_time("ps")
    await bench.registers.write("control", control)
    if not await bench.wait_for(lambda: bench.state() == state, (HANDSHAKE_WAIT + 40) * CLK_REF_PERIOD_PS,
                                f"{label}: state {state} reached with no word clock"):
        return False
    checks.check(level(dut.en_clk) == "0" and level(dut.div_rst) == "1",
                 f"{label}: en_clk low and divider held, en_clk {level(dut.en_clk)}, div_rst {level(dut.div_rst)}")
    clock_off = bench.event_times("en_clk", "0", after=request)
    waited = (clock_off[0] - request) / CLK_REF_PERIOD_PS if clock_off else 0
    checks.check(waited >= HANDSHAKE_WAIT,
                 f"{label}: en_clk lowered {waited:.1f} clk_ref cycles after the request, "
                 f"only after the freeze time-out of {HANDSHAKE_WAIT}")
    return True


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_12_clock_stop_bring_up(dut):
    async with Case(dut, "case_12_clock_stop_bring_up", ppm=0.0, seed=121, initial_phase_ui=0.3) as (bench, checks):
        lane = bench.lane
        lane.clock_failed = True
        if not await bring_up(bench):
            return

        # Release never acknowledged: time-out, and RUN goes on with bias and clocks on
        await bench.words(HANDSHAKE_WAIT + 8)
        result = await status(bench)
        checks.check(result["handshake_timeout"] == 1 and result["state"] == RUN,
                     f"release time-out with no word clock, status {result}")
        checks.check(level(dut.en_bias) == "1" and level(dut.en_clk) == "1", "bias and clocks on in RUN")
        checks.check(lane.running_calls == 0 and not bench.monitor.edges, "no word clock while clk_250 is stopped")

        # Restart through bias settle and calibration
        strobes = len(lane.strobes)
        if not await stopped_request(bench, checks, "restart", PRBS31 | RESTART, BIAS):
            return
        result = await status(bench)
        checks.check(result["handshake_timeout"] == 1 and level(dut.en_bias) == "1",
                     f"restart: time-out status set again and bias on, status {result}")
        if not await bench.wait_for(lambda: bench.state() == RUN, 600 * CLK_REF_PERIOD_PS, "RUN after restart"):
            return
        checks.check(len(lane.strobes) > strobes, "calibration ran at restart")

        # Idle with no word clock: clocks and bias off
        await bench.words(HANDSHAKE_WAIT + 8)
        if not await stopped_request(bench, checks, "idle", PRBS31 | IDLE_REQUEST, IDLE):
            return
        checks.check(level(dut.en_bias) == "0", "idle: en_bias low")
        result = await status(bench)
        checks.check(result["handshake_timeout"] == 1 and result["idle"] == 1 and result["state"] == IDLE,
                     f"idle: status {result}")

        # Clock repaired: a restart from idle brings the lane up cleanly
        lane.clock_failed = False
        await bench.registers.write("control", PRBS31 | RESTART)
        if not await bench.wait_for(lambda: bench.state() == RUN, 800 * CLK_REF_PERIOD_PS, "RUN after repair"):
            return
        first, locked = await wait_lock(bench, checks)
        if first is not None:
            checks.check(first - 1 >= FROZEN_WORDS,
                         f"repair: {first - 1} whole word clocks frozen before the first update, at least {FROZEN_WORDS}")
        if locked is None:
            return
        await bench.words(200)
        edges = bench.monitor.edges
        errors = stream_errors(edges, locked)
        checks.check(errors == 0, f"repair: {errors} pattern errors after lock")
        result = await status(bench)
        checks.check(result["handshake_timeout"] == 0 and result["lock"] == 1,
                     f"repair: time-out status cleared by the restart, status {result}")

        # The idle entry then takes a fresh acknowledge
        await idle_and_wake(bench, checks, PRBS31, "idle after repair")
        result = await status(bench)
        checks.check(result["handshake_timeout"] == 0, f"idle after repair: no time-out, status {result}")


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_13_clock_stop_idle_entry(dut):
    async with Case(dut, "case_13_clock_stop_idle_entry", ppm=-100.0, seed=131, initial_phase_ui=0.2) as (bench, checks):
        lane = bench.lane
        await bring_up(bench)
        first, locked = await wait_lock(bench, checks)
        if locked is None:
            return
        await bench.words(100)
        edges = bench.monitor.edges

        # clk_250 fails as idle is requested, so the freeze never reaches clk_word
        lane.clock_failed = True
        stopped_at = len(edges)
        if not await stopped_request(bench, checks, "idle", PRBS31 | IDLE_REQUEST, IDLE):
            return
        checks.check(not any(edge.freeze for edge in edges[stopped_at - 1:]), "idle: loop never frozen before the stop")
        checks.check(level(dut.en_bias) == "0", "idle: en_bias low")
        result = await status(bench)
        checks.check(result["handshake_timeout"] == 1 and result["idle"] == 1 and result["state"] == IDLE,
                     f"idle: status {result}")

        # Clock repaired: the wake runs frozen and relocks
        lane.clock_failed = False
        await bench.words(40)
        await bench.registers.write("control", PRBS31)
        wake_time = get_sim_time("ps") - CLK_REF_PERIOD_PS // 2
        restart = len(edges)
        if not await bench.wait_for(lambda: bench.unfrozen_from(restart + 1) is not None, 200 * WORD_PS,
                                    "wake: loop released"):
            return
        released = bench.unfrozen_from(restart + 1)
        checks.check(released - 1 - restart >= FROZEN_WORDS,
                     f"wake: {released - 1 - restart} whole word clocks frozen, at least {FROZEN_WORDS}")
        await bench.words(250)
        relock = relock_after(bench, checks, "wake", restart, wake_time)
        if relock is not None:
            checks.check(relock <= RELOCK_BOUND, f"wake: relock {relock:.1f} word clocks, bound {RELOCK_BOUND}")
            checks.figure("relock_word_clocks", round(relock, 1))
        result = await status(bench)
        checks.check(result["handshake_timeout"] == 1 and result["state"] == RUN,
                     f"wake: time-out status held until a restart, status {result}")

        # clk_250 fails while running, then a restart
        lane.clock_failed = True
        await bench.words(4)
        strobes = len(lane.strobes)
        if not await stopped_request(bench, checks, "restart", PRBS31 | RESTART, BIAS):
            return
        if not await bench.wait_for(lambda: bench.state() == RUN, 600 * CLK_REF_PERIOD_PS, "RUN after restart"):
            return
        checks.check(len(lane.strobes) > strobes, "calibration ran at restart")

        # Clock repaired after the release time-out: the next idle entry waits for a fresh acknowledge
        await bench.words(HANDSHAKE_WAIT + 8)
        result = await status(bench)
        checks.check(result["handshake_timeout"] == 1, f"restart: release time-out, status {result}")
        lane.clock_failed = False
        repaired = len(edges)
        if not await bench.wait_for(lambda: bench.unfrozen_from(repaired + 1) is not None, 200 * WORD_PS,
                                    "repair: loop released"):
            return
        await bench.wait_for(lambda: int(dut.lock.value) == 1, 400 * WORD_PS, "repair: checker locked")
        await bench.words(100)
        await idle_and_wake(bench, checks, PRBS31, "idle after repair")


# ------------------------------------------------------------------------------
# 14. Settings written while frozen
# ------------------------------------------------------------------------------

WRITTEN_GAINS    = 0x943      # ki_shift 9, kp_track_shift 4, kp_acq_shift 3
RESET_GAINS      = 0x830
FORCED_PER_WORD  = 3          # mismatches in each forced word, over any hop threshold used here
FORCED_WORDS     = 24
FIRST_UPDATES    = 8
WAKE_STEP_UI     = 0.15


def gains_of(value):
    return value & 0xF, (value >> 4) & 0xF, (value >> 8) & 0xF


def settings_at(edge):
    return edge.kp_acq, edge.kp_track, edge.ki, edge.hop_threshold


def first_updates(edges, released, gains, threshold, count=FIRST_UPDATES):
    """Replays the first updates with the written settings; returns (differing, voted, hops, hops at threshold)."""
    kp_acq, kp_track, ki = gains_of(gains)
    differing, voted, hops = [], 0, []
    for position in range(released, min(released + count, len(edges))):
        before, after = edges[position - 1], edges[position]
        if before.freeze:
            continue
        window = (before.window_sum, before.window_words, before.window_net)
        hop, _, _ = reference.detector_step(window, before.hold, before.early, before.late, before.mismatches,
                                            bool(before.acquire), threshold)
        kp = kp_acq + before.acquire_step if before.acquire else kp_track
        expected = reference.filter_step(before.phase, before.integral, before.early, before.late, kp, ki,
                                         hold=bool(before.acquire), hop=hop, vote_held=before.hold != 0)
        if (after.phase, after.integral) != expected:
            differing.append(position - released)
        voted += before.early != before.late and not hop and before.hold == 0
        if before.hop:
            hops.append(position - released)
    return differing, voted, hops


def would_hop(edges, released, threshold, count=FIRST_UPDATES):
    """Whether the detector, from the frozen window, hops within count updates at threshold."""
    start = edges[released - 1]
    window, hold = (start.window_sum, start.window_words, start.window_net), start.hold
    for before in edges[released - 1:released - 1 + count]:
        hop, window, hold = reference.detector_step(window, hold, before.early, before.late, before.mismatches,
                                                    bool(before.acquire), threshold)
        if hop:
            return True
    return False


async def idle_writes_wake(bench, label, writes, while_idle=None):
    """Idle, register writes with the clocks stopped, then wake; returns the indices of the first edge after
    the wake and of the first updated edge, or None."""
    edges = bench.monitor.edges
    await bench.registers.write("control", PRBS31 | IDLE_REQUEST)
    if not await bench.wait_for(lambda: bench.state() == IDLE, 400 * CLK_REF_PERIOD_PS, f"{label}: idle reached"):
        return None, None
    for name, value in writes:
        await bench.registers.write(name, value)
    if while_idle is not None:
        while_idle()
    await bench.words(20)
    restart = len(edges)
    await bench.registers.write("control", PRBS31)
    if not await bench.wait_for(lambda: bench.unfrozen_from(restart + 1) is not None, 200 * WORD_PS,
                                f"{label}: loop released after wake"):
        return restart, None
    return restart, bench.unfrozen_from(restart + 1)


def check_settings(checks, label, edges, start, released, gains, threshold):
    """Written settings at the first update; figures count word clocks from the first after the clock start."""
    expected = (*gains_of(gains), threshold)
    checks.check(settings_at(edges[released - 1]) == expected,
                 f"{label}: kp_acq, kp_track, ki and hop threshold {settings_at(edges[released - 1])} at the first "
                 f"update, written {expected}")
    arrived = next((index for index in range(start, len(edges)) if settings_at(edges[index]) == expected), None)
    checks.figure(re.sub(r"\W+", "_", label) + "_words",
                  f"settings at {None if arrived is None else arrived - start}, first update at {released - start}")


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_14_settings_in_idle(dut):
    async with Case(dut, "case_14_settings_in_idle", ppm=0.0, seed=141, initial_phase_ui=0.05) as (bench, checks):
        lane = bench.lane

        # Written during bias settle at bring-up
        await bench.reset()
        await bench.registers.write("control", PRBS31)
        await bench.registers.write("gains", WRITTEN_GAINS)
        await bench.registers.write("hop", 0)
        if not await bench.wait_for(lambda: bench.unfrozen_from() is not None, 4000 * CLK_REF_PERIOD_PS,
                                    "bring-up: first loop update"):
            return
        edges = bench.monitor.edges
        check_settings(checks, "bring-up", edges, 0, bench.unfrozen_from(), WRITTEN_GAINS, 0)
        await bench.registers.write("gains", RESET_GAINS)
        await bench.registers.write("hop", model_loop.HOP_THRESHOLD)
        if not await bench.wait_for(lambda: int(dut.lock.value) == 1, 400 * WORD_PS, "bring-up: checker locked"):
            return
        await bench.words(200)

        # Gains and HOP = 0 written in idle. The far end moves so that the
        # first updates vote, and forced mismatches would hop at the old threshold.
        def far_end_and_mismatches():
            lane.step_far_end(WAKE_STEP_UI)
            lane.force_mismatches(FORCED_PER_WORD, FORCED_WORDS)

        restart, released = await idle_writes_wake(bench, "wake 1", (("gains", WRITTEN_GAINS), ("hop", 0)),
                                                   far_end_and_mismatches)
        if released is None:
            return
        await bench.words(FIRST_UPDATES + 4)
        check_settings(checks, "wake 1", edges, restart, released, WRITTEN_GAINS, 0)
        checks.check(would_hop(edges, released, model_loop.HOP_THRESHOLD),
                     "wake 1: the first updates would hop at the threshold before the write")
        differing, voted, hops = first_updates(edges, released, WRITTEN_GAINS, 0)
        checks.check(not differing, f"wake 1: updates {differing} differ from the reference at the written gains")
        checks.check(voted >= FIRST_UPDATES // 2, f"wake 1: {voted} of the first {FIRST_UPDATES} updates voted, "
                                                  f"at least {FIRST_UPDATES // 2}")
        checks.check(not hops, f"wake 1: hops at updates {hops} with HOP = 0")
        first = edges[released]
        step = (first.phase - edges[released - 1].phase) % reference.PHASE_MODULUS
        checks.figure("wake_1_first_step", round(min(step, reference.PHASE_MODULUS - step) / reference.ONE_CODE, 4))
        if not await bench.wait_for(lambda: int(dut.lock.value) == 1, 600 * WORD_PS, "wake 1: checker locked"):
            return
        await bench.words(200)

        # Reset gains and HOP = 2 written in idle: the first update hops
        def mismatches():
            lane.force_mismatches(FORCED_PER_WORD, FORCED_WORDS)

        restart, released = await idle_writes_wake(bench, "wake 2",
                                                   (("gains", RESET_GAINS), ("hop", model_loop.HOP_THRESHOLD)),
                                                   mismatches)
        if released is None:
            return
        await bench.words(FIRST_UPDATES + 4)
        check_settings(checks, "wake 2", edges, restart, released, RESET_GAINS, model_loop.HOP_THRESHOLD)
        checks.check(not would_hop(edges, released, 0), "wake 2: no hop at the threshold before the write")
        differing, voted, hops = first_updates(edges, released, RESET_GAINS, model_loop.HOP_THRESHOLD)
        checks.check(not differing, f"wake 2: updates {differing} differ from the reference at the written settings")
        checks.check(hops[:1] == [0], f"wake 2: hops at updates {hops}, expected one at the first")


# ------------------------------------------------------------------------------
# 15. Comparator read after its decision
# ------------------------------------------------------------------------------

# Codes whose searches alternate their decisions, so that a decision read
# one strobe late changes the trims presented.
READ_WAIT_CODES = (21, 10, 15, 16)


def search_trims(r_ext):
    """Trims presented at the strobes: five trials MSB first, then the result."""
    code, trims = 0, []
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        trims.append(trial)
        if replica_ohms(trial) > r_ext:
            code = trial
    return trims + [code]


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def case_15_calibration_read_wait(dut):
    async with Case(dut, "case_15_calibration_read_wait", seed=151) as (bench, checks):
        for code in READ_WAIT_CODES:
            r_ext = ohms_between(code, code + 1)
            label = f"{r_ext:.2f} ohm"
            bench.lane.r_ext = r_ext
            strobes = len(bench.lane.strobes)
            if not await bring_up(bench):
                return
            presented = [trim for _, trim, _ in bench.lane.strobes[strobes:]]
            expected = search_trims(r_ext)
            checks.check(presented == expected, f"{label}: trims at the strobes {presented}, expected {expected}")
            result = await status(bench)
            checks.check(result["done"] == 1 and result["fail"] == 0 and result["timed_out"] == 0,
                         f"{label}: calibration done without failure, status {result}")
            trim = int(bench.dut.trim.value)
            checks.check(trim == code, f"{label}: trim {trim}, expected {code}")
