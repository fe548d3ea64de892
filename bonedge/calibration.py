# ------------------------------------------------------------------------------
# calibration.py  Termination calibration run at the lane's corner
# ------------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from bonedge import decks
from bonedge.measure import MeasurementError

ROOT   = Path(__file__).resolve().parent.parent
DECK   = ROOT / "benches" / "term.sp"
LOGIC  = ROOT / "build" / "term_cal.vvp"
LEVELS = ("rx_term", "term_cal", "ctle")
CODES  = 32

# ngspice lowers the case of a path in sim_args, so the compiled logic is
# linked into the run folder under a name that has no capitals.
LOGIC_LINK = "term_cal.vvp"


class CalibrationError(MeasurementError):
    pass


@dataclass(frozen=True)
class Calibration:
    code: int
    done: bool
    fail: bool
    timed_out: bool
    rdiff_ohm: tuple


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

_INCLUDE = re.compile(r'(?im)^\.include\s+"spice/(\w+)\.spice"\s*$')
_LOGIC   = re.compile(r'sim_args=\["\$ROOT/build/term_cal\.vvp"\]')


def deck_body(text, includes):
    """The term bench's deck for a run of its own, with the given include lines.

    The title line, the deck's own level includes and its .end are taken out,
    and the logic is loaded from the run folder. The deck must include
    exactly the levels in LEVELS and load the logic once, so that a change
    to the bench cannot pass unnoticed.
    """
    lines = text.splitlines()
    if len(lines) < 2 or lines[0].startswith((".", "*")):
        raise CalibrationError("the calibration deck has no title line")
    body = "\n".join(lines[1:])

    found = _INCLUDE.findall(body)
    if sorted(found) != sorted(LEVELS):
        raise CalibrationError(f"the calibration deck includes {found}, not the levels {list(LEVELS)}")
    if len(_LOGIC.findall(body)) != 1:
        raise CalibrationError("the calibration deck does not load build/term_cal.vvp exactly once")

    body = _INCLUDE.sub("", body)
    body = _LOGIC.sub(f'sim_args=["./{LOGIC_LINK}"]', body)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    return includes + "\n" + body.strip() + "\n"


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

_RESULT = re.compile(r"(?m)^\s*(trim_code|cal_done|cal_fail|cal_timed_out|rdiff_ohm)\s*=(.*)$")


def _number(name, word):
    try:
        value = float(word)
    except ValueError:
        raise CalibrationError(f"{name} = {word!r} is not a number") from None
    if not math.isfinite(value):
        raise CalibrationError(f"{name} = {word} is not finite")
    return value


def _flag(name, word):
    value = _number(name, word)
    if value not in (0.0, 1.0):
        raise CalibrationError(f"{name} = {word} is neither 0 nor 1")
    return bool(value)


def parse_log(text):
    """The code, status and resistances that a calibration run printed."""
    if not isinstance(text, str) or not text.strip():
        raise CalibrationError("the calibration log is empty")

    found = {}
    for name, rest in _RESULT.findall(text):
        words = rest.split()
        if len(words) != 1:
            raise CalibrationError(f"{name} has {len(words)} words after '=', not one value")
        found.setdefault(name, []).append(words[0])

    for name in ("trim_code", "cal_done", "cal_fail", "cal_timed_out"):
        if len(found.get(name, [])) != 1:
            raise CalibrationError(f"the calibration log prints {name} {len(found.get(name, []))} times, not once")
    if len(found.get("rdiff_ohm", [])) != 2:
        raise CalibrationError(f"the calibration log prints rdiff_ohm {len(found.get('rdiff_ohm', []))} times, not twice")

    code = _number("trim_code", found["trim_code"][0])
    if code != int(code) or not 0 <= code < CODES:
        raise CalibrationError(f"trim_code = {found['trim_code'][0]} is not a code from 0 to {CODES - 1}")

    rdiff = tuple(_number("rdiff_ohm", word) for word in found["rdiff_ohm"])
    if min(rdiff) <= 0:
        raise CalibrationError(f"rdiff_ohm {rdiff} is not positive")

    return Calibration(int(code), _flag("cal_done", found["cal_done"][0]), _flag("cal_fail", found["cal_fail"][0]),
                       _flag("cal_timed_out", found["cal_timed_out"][0]), rdiff)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def calibrate(setup):
    """Run term_cal against the replica and comparator at the setup's corner and temperature.

    This is the term bench's own deck: the logic in d_cosim, the cells on
    transistors, then the legs at the code found. A search that did not end,
    or ended in failure, is returned as such, with its status bits set.
    """
    if not LOGIC.is_file():
        raise CalibrationError(f"{LOGIC} is missing; build it with `make build/term_cal.vvp`")
    if not DECK.is_file():
        raise CalibrationError(f"{DECK} is missing")

    link = Path(setup.folder) / LOGIC_LINK
    link.unlink(missing_ok=True)
    os.symlink(LOGIC, link)

    body = deck_body(DECK.read_text(), setup.includes(*LEVELS))
    text, _ = decks.simulate(setup, "calibration", body)
    return parse_log(text)
