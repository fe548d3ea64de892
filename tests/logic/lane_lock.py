# ------------------------------------------------------------------------------
# lane_lock.py  Locked code of rx_logic around one corner's model
# ------------------------------------------------------------------------------

import os
import statistics

import cocotb

from rx_logic_cases import Case, bring_up, stream_errors, unwrap, wait_lock
from bonedge.model.parameters import Parameters

TRACK_WORDS = 256
PRBS7       = 0        # control word with the checker on PRBS7


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def lane_lock(dut):
    parameters = Parameters.load(os.environ["LANE_PARAMETERS"])
    async with Case(dut, "lane_lock", parameters=parameters, pattern="prbs7") as (bench, checks):
        if not await bring_up(bench, control=PRBS7):
            return
        first, locked = await wait_lock(bench, checks)
        if locked is None:
            return

        # The lane takes the median code of the tracking words
        await bench.words(TRACK_WORDS)
        edges = bench.monitor.edges[-TRACK_WORDS:]
        codes = unwrap([edge.code_i for edge in edges])
        errors = stream_errors(edges, 0, pattern="prbs7")
        checks.check(errors == 0, f"{errors} PRBS7 errors over {TRACK_WORDS} words of tracking")
        checks.figure("locked_code", statistics.median_low(codes) % 64)
        checks.figure("words_to_lock", locked - first)
        checks.figure("tracking_words", len(codes))
        checks.figure("code_spread", max(codes[-TRACK_WORDS // 2:]) - min(codes[-TRACK_WORDS // 2:]))
