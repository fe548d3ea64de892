# ------------------------------------------------------------------------------
# timing.py  OpenSTA slack estimate of the synthesised rx_logic
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "sta.tcl"
LIBRARY_FOLDER = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")

CORNERS = {
    "slow": "ss_100C_1v60",
    "fast": "ff_n40C_1v95",
}
CLOCKS = ("clk_250", "clk_word", "clk_ref")
GENERATED_CLOCK = "clk_word"
CLOCK_BUFFER_PREFIX = "sky130_fd_sc_hd__clkbuf"
RESET_GROUP = "asynchronous"
LINE_PORTS = 36
ENDPOINTS_LISTED = 10
STA_SECONDS = 900

GROUP_HEADER = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT_ROW = re.compile(
    r"^(?P<endpoint>\S+) \((?P<cell>[^()]+)\)\s+(?P<required>-?\d+\.\d+)\s+"
    r"(?P<actual>-?\d+\.\d+)\s+(?P<slack>-?\d+\.\d+) \((?P<state>MET|VIOLATED)\)$")
TABLE_LINES = re.compile(r"^(\s+Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
CHECKS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}

# Slack is printed to 3 decimals, so its columns agree within rounding.
ROUNDING = 0.0025


class TimingError(RuntimeError):
    """A timing run that could not run or whose report cannot be read."""


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _endpoint(match, check, line):
    required = float(match["required"])
    actual = float(match["actual"])
    slack = float(match["slack"])
    expected = required - actual if check == "setup" else actual - required
    if abs(expected - slack) > ROUNDING:
        raise TimingError(f"{check} slack does not match its columns: {line!r}")
    if (slack < 0.0) != (match["state"] == "VIOLATED"):
        raise TimingError(f"{check} slack and its state disagree: {line!r}")
    return {"endpoint": match["endpoint"], "cell": match["cell"], "slack": slack}


def read_report(text):
    """Endpoints by check and path group, and the design lines of one corner's report."""
    if not text.strip():
        raise TimingError("empty report")
    lines = text.splitlines()
    if "== end" not in lines:
        raise TimingError("report cut short: no end marker")

    checks = {"setup": {}, "hold": {}}
    design = {"clocks": {}}
    section = None
    group = None
    for line in lines:
        if line.startswith(("Error", "Warning")):
            raise TimingError(f"OpenSTA: {line}")
        if line.startswith("== "):
            section = line[3:]
            group = None
            continue
        if not line.strip():
            continue

        if section in ("setup", "hold"):
            header = GROUP_HEADER.match(line)
            if header:
                check = CHECKS[header[1]]
                if check != section:
                    raise TimingError(f"{check} group in the {section} section: {line!r}")
                group = checks[check].setdefault(header[2], [])
                continue
            if TABLE_LINES.match(line):
                continue
            row = ENDPOINT_ROW.match(line)
            if row is None or group is None:
                raise TimingError(f"unparsed line in the {section} section: {line!r}")
            group.append(_endpoint(row, section, line))

        elif section == "design":
            words = line.split()
            if words[0] in ("cells", "registers") and len(words) == 2 and words[1].isdigit():
                design[words[0]] = int(words[1])
            elif words[0] == "lines" and len(words) == 3 and words[1].isdigit() and words[2].isdigit():
                design["lines"] = (int(words[1]), int(words[2]))
            elif words[0] == "clock" and len(words) == 5:
                design["clocks"][words[1]] = {"source": words[3], "cell": words[4]}
            else:
                raise TimingError(f"unparsed line in the design section: {line!r}")

        elif section != "end":
            raise TimingError(f"line outside any section: {line!r}")

    for name in ("cells", "registers", "lines"):
        if name not in design:
            raise TimingError(f"report gives no {name} count")
    if design["lines"][1] != LINE_PORTS:
        raise TimingError(f"report finds {design['lines'][1]} interpolator line ports, not {LINE_PORTS}")
    for check, groups in checks.items():
        for name, rows in groups.items():
            if not rows:
                raise TimingError(f"{check} group {name} lists no endpoint")
    return {"setup": checks["setup"], "hold": checks["hold"], "design": design}


def worst(rows):
    """The endpoint of least slack; ties go to the first name in order."""
    if not rows:
        raise TimingError("no endpoint to take a worst from")
    return min(rows, key=lambda row: (row["slack"], row["endpoint"]))


def clock_slack(report, check, clock):
    groups = report[check]
    if clock not in groups:
        raise TimingError(f"no {check} paths on {clock}")
    return worst(groups[clock])


def check_generated_clock(report):
    """clk_word must be declared on the output pin of a kit clock buffer."""
    clocks = report["design"]["clocks"]
    for clock in CLOCKS:
        if clock not in clocks:
            raise TimingError(f"clock {clock} is not declared")
    source = clocks[GENERATED_CLOCK]
    if "/" not in source["source"] or not source["cell"].startswith(CLOCK_BUFFER_PREFIX):
        raise TimingError(f"{GENERATED_CLOCK} is declared on {source['source']} ({source['cell']}), "
                          f"not on a kept clock buffer's output")
    return source


def instance_of(endpoint):
    """Instance of rx_logic that holds an endpoint; a port of the top is its own."""
    pin = endpoint.rsplit("/", 1)[0] if "/" in endpoint else endpoint
    return pin.split(".", 1)[0] if "." in pin else "top"


def worst_by_instance(report, check="setup"):
    """Worst endpoint of each instance and clock, in the order of the clocks."""
    found = {}
    for clock in CLOCKS:
        for row in report[check].get(clock, []):
            key = (clock, instance_of(row["endpoint"]))
            if key not in found or (row["slack"], row["endpoint"]) < (found[key]["slack"], found[key]["endpoint"]):
                found[key] = row
    return found


def worst_endpoints(report, count=ENDPOINTS_LISTED, check="setup"):
    rows = [dict(row, clock=clock) for clock in CLOCKS for row in report[check].get(clock, [])]
    if not rows:
        raise TimingError(f"no {check} endpoints on any clock")
    return sorted(rows, key=lambda row: (row["slack"], row["endpoint"]))[:count]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def library_path(corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TimingError("PDK_ROOT is not set")
    path = Path(pdk_root) / LIBRARY_FOLDER / f"sky130_fd_sc_hd__{CORNERS[corner]}.lib"
    if not path.is_file():
        raise TimingError(f"missing library {path}")
    return path


def run_corner(corner, netlist, sdc, folder):
    """One OpenSTA run with one library loaded; returns the report text and its CPU seconds."""
    if shutil.which("sta") is None:
        raise TimingError("missing tool: sta")
    for path, label in ((netlist, "netlist"), (sdc, "SDC"), (SCRIPT, "STA script")):
        if not Path(path).is_file():
            raise TimingError(f"missing {label} {path}")

    environment = dict(os.environ,
                       TIMING_LIBRARY=str(library_path(corner)),
                       TIMING_NETLIST=str(Path(netlist).resolve()),
                       TIMING_SDC=str(Path(sdc).resolve()))
    log = folder / f"{corner}.rpt"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                                env=environment, capture_output=True, text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise TimingError(f"OpenSTA at {corner} did not finish in {STA_SECONDS} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TimingError(f"OpenSTA at {corner} exited with {result.returncode}, see {log}")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result.stdout + result.stderr, seconds


# ------------------------------------------------------------------------------
# Printout
# ------------------------------------------------------------------------------

def summary_lines(reports):
    slow = reports["slow"]
    design = slow["design"]
    source = check_generated_clock(slow)
    check_generated_clock(reports["fast"])
    lines = [f"rx_logic: {design['cells']} cells, {design['registers']} registers, "
             f"{GENERATED_CLOCK} on {source['source']} ({source['cell']})",
             f"interpolator line ports driven by a flop: {design['lines'][0]} of {design['lines'][1]}"]

    for clock in CLOCKS:
        for corner, report in reports.items():
            setup = clock_slack(report, "setup", clock)
            text = f"{clock} {corner} ({CORNERS[corner]}): setup slack {setup['slack']:.3f} ns"
            if corner == "fast":
                text += f", hold slack {clock_slack(report, 'hold', clock)['slack']:.3f} ns"
            lines.append(text + f", worst at {setup['endpoint']}")

    for corner, report in reports.items():
        if RESET_GROUP in report["setup"]:
            recovery = worst(report["setup"][RESET_GROUP])
            lines.append(f"reset recovery {corner} ({CORNERS[corner]}): slack {recovery['slack']:.3f} ns "
                         f"at {recovery['endpoint']}, reset nets unbuffered before placement")

    lines.append(f"{ENDPOINTS_LISTED} worst setup endpoints, slow:")
    for row in worst_endpoints(slow):
        lines.append(f"  {row['slack']:9.3f} ns  {row['clock']:<8}  {row['endpoint']}")

    lines.append("worst setup endpoint of each instance, slow:")
    for (clock, instance), row in sorted(worst_by_instance(slow).items(),
                                         key=lambda item: (CLOCKS.index(item[0][0]), item[1]["slack"])):
        lines.append(f"  {clock:<8}  {instance:<14}  {row['slack']:9.3f} ns  {row['endpoint']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenSTA slack of the synthesised rx_logic at the slow and fast libraries")
    parser.add_argument("--netlist", required=True, help="netlist written by the flow's synthesis")
    parser.add_argument("--sdc", default=str(ROOT / "flow" / "constraint.sdc"))
    parser.add_argument("--out", default=str(ROOT / "build" / "timing"))
    options = parser.parse_args(argv)

    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        reports = {}
        for corner in CORNERS:
            text, seconds = run_corner(corner, options.netlist, options.sdc, folder)
            print(f"OpenSTA {corner}: {seconds:.1f} CPU s, report {folder / (corner + '.rpt')}")
            reports[corner] = read_report(text)
        lines = summary_lines(reports)
    except TimingError as error:
        print(f"timing could not run: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
