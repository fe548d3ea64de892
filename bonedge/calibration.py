# ------------------------------------------------------------------------------
# calibration.py  Termination trim from term_cal against the replica
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

from . import spiceio
from .measure import MeasurementError

SETTLE   = 8        # clk_ref cycles before each strobe, the sequencer's default
TIMEOUT  = 1023
PERIOD   = 8e-9
EDGE     = 100e-12
T_RESET  = 20e-9
T_START  = 40e-9
STEPS    = 6        # five search steps and the final comparison
REXT     = 1.6e3    # 50 ohm x 32, the replica's scale

LOGIC_INPUTS  = ["clk_ref", "rst_n", "start", *[f"settle{k}" for k in range(7, -1, -1)],
                 *[f"timeout{k}" for k in range(9, -1, -1)], "cal_hi"]
LOGIC_OUTPUTS = ["strobe", "trim4", "trim3", "trim2", "trim1", "trim0", "busy", "done", "fail", "timed_out"]


class CalibrationError(MeasurementError):
    pass


@dataclass
class Calibration:
    code: int
    done: bool
    fail: bool
    timed_out: bool


def search_time():
    return T_START + STEPS * (SETTLE + 5) * PERIOD + 4 * PERIOD


def levels(prefix, value, width):
    return [f"v{prefix}{k} {prefix}{k} 0 {{vdd*{(value >> k) & 1}}}" for k in range(width)]


def deck(setup, root):
    """term_cal in d_cosim against the replica and comparator, the pads held at 1.2 V.

    The replica needs only the centre-tap copy from rx_term. The pads are
    held by stiff sources because, behind 50 ohm line sources, the pad diodes
    stopped the time step at -40 C under KLU while the trim switched.
    """
    stop = search_time()
    digital = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    driven = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    sources = " ".join(f"{name}_source" for name in LOGIC_OUTPUTS)
    return "\n".join([
        setup.includes("rx_term", "term_cal"),
        "vdd vdd 0 {vdd}", "ven en 0 {vdd}",
        "vpad_p pad_p 0 1.2", "vpad_n pad_n 0 1.2",

        # clk_ref, reset, start and the two limits
        f"vclk clk_source 0 pulse(0 {{vdd}} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "rclk clk_source clk_ref 50",
        f"vrst rst_source 0 pwl(0 0 {T_RESET} 0 {T_RESET + EDGE} {{vdd}})", "rrst rst_source rst_n 1k",
        f"vstart start_source 0 pwl(0 0 {T_START} 0 {T_START + EDGE} {{vdd}})", "rstart start_source start 1k",
        *levels("settle", SETTLE, 8), *levels("timeout", TIMEOUT, 10),

        # term_cal in Icarus
        f"atodigital [{' '.join(LOGIC_INPUTS)}] [{digital}] to_digital",
        ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f"alogic [{digital}] [{driven}] term_cal_logic",
        f'.model term_cal_logic d_cosim simulation="ivlng" sim_args=["{root}/build/term_cal.vvp"] delay=100p',
        f"atoanalog [{driven}] [{sources}] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise={EDGE} t_fall={EDGE}",
        *[f"r{name} {name}_source {name} 1k" for name in LOGIC_OUTPUTS],

        # termination, replica and comparator
        "xterm pad_p pad_n core_p core_n ctap_copy trim0 trim1 trim2 trim3 trim4 en vdd 0 rx_term",
        "xcal trim0 trim1 trim2 trim3 trim4 strobe en ctap_copy rext cal_hi vdd 0 term_cal",
        f"rext rext 0 {REXT}", "cext rext 0 1p", "cw_cal_hi cal_hi 0 20f",

        ".control", "set num_threads=1", "set xtrtol=7",
        f"tran 0.5n {stop:.4e}",
        *[f"meas tran {name}_v find v({name}) at={stop - EDGE:.4e}" for name in ("trim0", "trim1", "trim2", "trim3", "trim4", "done", "fail", "timed_out")],
        ".endc"])


def read(text, vdd):
    """The search's result from the run's measures; a missing or garbled one fails."""
    values = spiceio.read_values(text)
    names = ["trim0_v", "trim1_v", "trim2_v", "trim3_v", "trim4_v", "done_v", "fail_v", "timed_out_v"]
    missing = [name for name in names if name not in values]
    if missing:
        raise CalibrationError(f"the calibration run printed no {', '.join(missing)}")
    high = {name: values[name] > vdd / 2 for name in names}
    for name in names:
        if not -0.1 * vdd < values[name] < 1.1 * vdd:
            raise CalibrationError(f"{name} = {values[name]} is no logic level")
    code = sum(int(high[f"trim{k}_v"]) << k for k in range(5))
    if not high["done_v"] and not high["timed_out_v"]:
        raise CalibrationError("the search neither finished nor timed out")
    return Calibration(code, high["done_v"], high["fail_v"], high["timed_out_v"])


def calibrate(setup):
    from . import lane

    text, _ = lane.simulate(setup, "calibration", deck(setup, lane.ROOT))
    return read(text, setup.vdd)
