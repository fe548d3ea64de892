# ------------------------------------------------------------------------------
# decks.py  Deck set-up and sources shared by the Python benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import interpolator, prbs

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Lane constants
# ------------------------------------------------------------------------------

BIT_RATE     = 2e9
UI           = 1 / BIT_RATE
CLOCK_PERIOD = 1e-9
CODES        = interpolator.CODES

LINE_CM      = 1.2      # far-end common mode, V
LINE_SWING   = 1.0      # open-circuit differential swing per side pair, so 1.0 Vppd into 100 ohm
LINE_EDGE    = 100e-12  # 0 to 100 % ramp, which is 60 ps from 20 to 80 %
CLOCK_CM     = 1.3
CLOCK_SWING  = 0.8      # per side open circuit, so 0.8 Vppd into the 100 ohm termination
CLOCK_EDGE   = 100e-12
IREF         = 20e-6

SETTLE_BITS  = 40
LANE_BITS    = 340
TIME_STEP    = 10e-12   # with KLU and trap, within 2.4 mV and 1.2 ps of a 2 ps gear run

LEVELS = ["rx_term", "term_cal", "ctle", "clocking", "phase_interp", "sampler_bank", "demux", "clock_wires", "rx_lane"]

# Clock pins of the four slicers inside sampler_bank, probed for the sampling instants.
SLICER_CLOCKS = {"d0": "xsampler.ck_d0", "d1": "xsampler.ck_d1", "e0": "xsampler.ck_e0", "e1": "xsampler.ck_e1"}


class DeckError(RuntimeError):
    pass


def bits_of(value, count):
    return [(value >> k) & 1 for k in range(count)]


# ------------------------------------------------------------------------------
# Simulation set-up
# ------------------------------------------------------------------------------

@dataclass
class Setup:
    corner: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path
    levels: dict = field(default_factory=dict)
    aperture: dict = field(default_factory=lambda: {slicer: 0.0 for slicer in SLICER_CLOCKS})

    @classmethod
    def from_environment(cls, arguments):
        if "SIGNOFF_HEADER" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"]) / "lane"
            folder.mkdir(parents=True, exist_ok=True)
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
        else:
            if arguments.corner != "tt":
                raise DeckError("a run outside signoff knows only the typical corner; use `signoff sim` for others")
            folder = (ROOT / "build" / "lane" / arguments.corner).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            header, netlist = _own_header(folder), _own_netlist(folder, arguments.behavioural)
            corner, vdd = "tt", 1.8
            (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        levels = {name: ROOT / "spice" / f"{name}.spice" for name in LEVELS}
        levels["channel"] = ROOT / "channel" / "channel.spice"
        for name in arguments.behavioural:
            if name not in levels:
                raise DeckError(f"no level {name}; levels are {', '.join(levels)}")
            levels[name] = ROOT / "behav" / f"{name}.spice"
        for path in levels.values():
            if not path.is_file():
                raise DeckError(f"{path} is missing")
        return cls(corner, vdd, folder, header, netlist, levels)

    def includes(self, *names):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{self.levels[name]}"' for name in names if name not in self.drawn()]
        return "\n".join(lines)

    def drawn(self):
        """Levels that the netlist already defines, which are the drawn and extracted ones."""
        text = self.netlist.read_text(errors="replace")
        return {name for name in self.levels if re.search(rf"(?im)^\.subckt\s+{name}\s", text)}


def _own_header(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = "\n".join([f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt',
                      ".option seed=1 klu method=trap xmu=0.48", ".temp 27", ".param vdd=1.8", ""])
    path = folder / "header.spice"
    path.write_text(text)
    return path


def _own_netlist(folder, behavioural):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    parts = [f'.include "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"']
    built = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if behavioural:
        stand_ins = (ROOT / "behav" / "cells.spice").read_text()
        for name in re.findall(r"(?m)^\.subckt (\w+)", stand_ins):
            if name not in [path.stem for path in built]:
                parts.append(re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}$", stand_ins)[0])
    parts += [subcircuit(path.read_text()) for path in built]
    path = folder / "cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def subcircuit(text):
    """An xschem netlist made into its subcircuit, from the commented .subckt and .ends lines."""
    if not re.search(r"(?m)^\*\*\.subckt ", text) or not re.search(r"(?m)^\*\*\.ends", text):
        raise DeckError("the netlist has no commented .subckt and .ends lines")
    text = re.sub(r"(?m)^\*\*\.subckt([^\n]*(?:\n\*\+[^\n]*)*)", lambda match: ".subckt" + match[1].replace("\n*+", "\n+"), text)
    text = re.sub(r"(?m)^\*\*\.ends", ".ends", text)
    return re.sub(r"(?m)^\.end\s*$", "", text)


def simulate(setup, name, body, outputs=()):
    """Run one deck in batch mode; returns its output and its CPU seconds."""
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    deck.write_text(f"* {name} at {setup.corner}\n{body}\n.end\n")
    for output in outputs:
        (setup.folder / output).unlink(missing_ok=True)
    environment = dict(os.environ)
    environment.setdefault("SPICE_USERINIT_DIR", str(setup.folder))
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=setup.folder, env=environment,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    fault = re.search(r"(?im)^.*(error|simulation\(s\) aborted|timestep too small|could not find).*$", text)
    if process.returncode != 0 or fault:
        reason = fault[0].strip() if fault else f"exit code {process.returncode}"
        raise DeckError(f"ngspice failed in {name}: {reason}; see {log}")
    for output in outputs:
        if not (setup.folder / output).is_file():
            raise DeckError(f"{name} wrote no {output}; see {log}")
    return text, usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Bench sources
# ------------------------------------------------------------------------------

def pwl_lines(name, node, points, offset, scale):
    values = " ".join(f"{time:.4e} {offset + scale * value:.5f}" for time, value in points)
    words = values.split(" ")
    rows = [" ".join(words[k:k + 12]) for k in range(0, len(words), 12)]
    return f"{name} {node} 0 PWL(\n+ " + "\n+ ".join(rows) + ")"


def far_end(bits):
    """Far end at 0 V differential at t = 0, then the first bit's edge, 50 ohm per side."""
    points = prbs.pwl_differential(bits, UI, LINE_EDGE, LINE_SWING)
    points = [(0.0, 0.0), (LINE_EDGE / 2, points[0][1])] + points[1:]
    return "\n".join([
        "* far end, 50 ohm per side, from rest",
        pwl_lines("vfar_p", "far_p", points, LINE_CM, 1.0),
        pwl_lines("vfar_n", "far_n", points, LINE_CM, -1.0),
        "rfar_p far_p tx_p 50",
        "rfar_n far_n tx_n 50",
        "xchannel tx_p tx_n pad_p pad_n channel",
    ])


def trapezoid(delay):
    """B-source expression of a -1 to 1 trapezoid timed as PULSE(-1 1 delay CLOCK_EDGE CLOCK_EDGE ...).

    A clamped triangle wave gives ngspice no breakpoints. The delay must stay
    below half a period less an edge.
    """
    if not 0 <= delay < CLOCK_PERIOD / 2 - CLOCK_EDGE:
        raise DeckError(f"a clock delay of {delay:.3e} s leaves the trapezoid unlike the PULSE it replaces")
    centre = delay + CLOCK_EDGE / 2 + CLOCK_PERIOD / 4
    cycle = f"(time - {centre:.4e}) / {CLOCK_PERIOD:.3e} + 0.5"
    triangle = f"1 - 4 * abs({cycle} - floor({cycle}) - 0.5)"
    return f"max(-1, min(1, {CLOCK_PERIOD / (2 * CLOCK_EDGE):g} * ({triangle})))"


def bench_clocks():
    # Written as B-sources because the corners of two PULSE clocks are a
    # breakpoint every 125 ps and cost about a quarter of the lane's iterations.
    half = CLOCK_SWING / 2
    lines = ["* quadrature bench clocks, 50 ohm per side"]
    for name, delay in (("i", 0.0), ("q", CLOCK_PERIOD / 4)):
        shape = trapezoid(delay)
        lines += [f"bck_{name}_p ck_{name}_ps 0 v = {CLOCK_CM} + {half:g} * {shape}",
                  f"bck_{name}_n ck_{name}_ns 0 v = {CLOCK_CM} - {half:g} * {shape}",
                  f"rck_{name}_p ck_{name}_ps ck_{name}_p 50",
                  f"rck_{name}_n ck_{name}_ns ck_{name}_n 50"]
    return "\n".join(lines)


def supplies():
    return "\n".join(["vdd vdd 0 {vdd}", "vbench bench 0 {vdd}", f"iiref bench iref {IREF:g}"])


def logic_levels(prefix, value, count):
    return "\n".join(f"v{prefix}{k} {prefix}{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(bits_of(value, count)))


WAVEFORM_SETUP = "set wr_singlescale\nset wr_vecnames\nset numdgt=14"


def waveform_output(name, probes):
    """Keep only the probes in memory, then write them after the run."""
    return "\n".join([f".save {' '.join(probes)}", ".control", WAVEFORM_SETUP, "run",
                      f"wrdata {name} {' '.join(probes)}", ".endc"])


# ------------------------------------------------------------------------------
# Clock-net wires and slicer loads
# ------------------------------------------------------------------------------

CLOCK_WIRES = "xwires cki_p cki_n ckq_p ckq_n pii_p pii_n piq_p piq_n 0 clock_wires"


def slicer_loads(nodes):
    return "\n".join(f"xload{k} {nodes} 0 load{k}_p load{k}_n vdd 0 strongarm_slicer" for k in range(4))


# ------------------------------------------------------------------------------
# Interpolator lines
# ------------------------------------------------------------------------------

LINE_EDGE_TIME = 50e-12


def line_names(prefix):
    return [f"th{prefix}{k}" for k in range(interpolator.UNITS)] + [f"sg{prefix}{k}" for k in range(2)]


def line_nodes(prefix):
    return " ".join(line_names(prefix))


def line_sources(prefix, codes, start=0.0, step=0.0):
    """One source a thermometer or sign line, stepping through codes from start."""
    levels = [sum(interpolator.lines(code), []) for code in codes]
    lines = []
    for index, name in enumerate(line_names(prefix)):
        points, level = [(0.0, levels[0][index])], levels[0][index]
        for position, row in enumerate(levels[1:], 1):
            if row[index] != level:
                edge = start + position * step
                points += [(edge, level), (edge + LINE_EDGE_TIME, row[index])]
                level = row[index]
        if len(points) == 1:
            lines.append(f"v{name} {name} 0 {{{level}*vdd}}")
        else:
            pairs = " ".join(f"{time:.4e} {{{value}*vdd}}" for time, value in points)
            lines.append(f"v{name} {name} 0 PWL({pairs})")
    return "\n".join(lines)


def interpolator_instance(codes_i, codes_q, start=0.0, step=0.0):
    return "\n".join([
        line_sources("i", codes_i, start, step),
        line_sources("q", codes_q, start, step),
        "xpi cki_p cki_n ckq_p ckq_n",
        f"+ {line_nodes('i')}",
        f"+ {line_nodes('q')}",
        "+ ib_pi_i ib_pi_q en pii_p pii_n piq_p piq_n vdd 0 phase_interp"])


def probe_names(prefix=""):
    return [f"v({prefix}{node})" for node in SLICER_CLOCKS.values()]
