# ------------------------------------------------------------------------------
# spiceio.py  Readers for ngspice wrdata files and logs
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

from bonedge.measure import MeasurementError


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def _key(name):
    return "".join(name.split()).lower()


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, keyed by the names asked for and 'time'.

    The file must be written with wr_singlescale and wr_vecnames set, which
    gives one header line of vector names and one time column. Names are
    matched without regard to case.
    """
    if isinstance(names, str):
        raise MeasurementError("names must be a list of vector names, not one string")
    names = list(names)
    if not names:
        raise MeasurementError("no vector names asked for")

    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1)
                if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: empty")

    # Header
    _, header = numbered[0]
    keys = [_key(field) for field in header]
    if keys[0] != "time":
        raise MeasurementError(
            f"{path}: header starts with {header[0]!r}, not time "
            "(is wr_vecnames or wr_singlescale missing?)")
    columns = {}
    for name in names:
        matches = [index for index, key in enumerate(keys) if key == _key(name)]
        if not matches:
            raise MeasurementError(f"{path}: no column {name!r} in header {' '.join(header)}")
        if len(matches) > 1:
            raise MeasurementError(f"{path}: column {name!r} appears {len(matches)} times")
        columns[name] = matches[0]

    # Rows
    rows = numbered[1:]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasurementError(f"{path}:{number}: {field!r} is not a number") from None
        raise
    if not np.all(np.isfinite(table)):
        number = rows[int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])][0]
        raise MeasurementError(f"{path}:{number}: NaN or infinity")

    time = table[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0.0)
    if backward.size:
        number = rows[int(backward[0]) + 1][0]
        raise MeasurementError(f"{path}:{number}: time is not strictly increasing")

    result = {"time": time.copy()}
    for name, index in columns.items():
        result[name] = table[:, index].copy()
    return result


# ------------------------------------------------------------------------------
# Log values
# ------------------------------------------------------------------------------

# A name starts the line, so prose such as "Doing analysis at TEMP = 27" is
# skipped. Only the first word after the equals sign is read, because .meas
# results carry trailing fields (targ=, trig=, from=, to=).
_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_@][\w.#@\[\]()]*)\s*=(.*)$")


def read_values(text):
    """Every `name = number` line of an ngspice log, as lower-case name to last value."""
    if not isinstance(text, str):
        raise MeasurementError(f"log text must be a string, got {type(text).__name__}")
    if not text.strip():
        raise MeasurementError("log text is empty")

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _ASSIGNMENT.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        words = match.group(2).split()
        if not words:
            raise MeasurementError(f"line {number}: {name} has no value")
        try:
            value = float(words[0])
        except ValueError:
            raise MeasurementError(f"line {number}: {name} = {words[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"line {number}: {name} = {words[0]} is not finite")
        values[name] = value

    if not values:
        raise MeasurementError("log holds no name = number line")
    return values
