# ------------------------------------------------------------------------------
# lane.py  Transistor lane run: codes, PRBS7, eye and energy
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import interpolator, measure, prbs, spiceio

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
MAX_LAG      = 100
STEP_TIME    = 2.5e-9   # time per code in the phase table runs
TABLE_START  = 10e-9    # the converters settle within 9 ns of the clocks starting
TIME_STEP    = 10e-12   # with KLU and trap, within 2.4 mV and 1.2 ps of a 2 ps gear run

# Aperture sweep: one data step near each slicer's clock edge every cycle
APERTURE_FROM  = 0.0      # step time from the slicer's clock-pin crossing
APERTURE_STEP  = 3e-12
APERTURE_COUNT = 32
APERTURE_SWING = 0.05     # differential step, V, through the data source resistance
APERTURE_EDGE  = 20e-12
APERTURE_CODE  = 0
DATA_SOURCE_R  = 200

LEVELS = ["rx_term", "term_cal", "ctle", "clocking", "phase_interp", "sampler_bank", "demux", "clock_wires", "rx_lane"]

# Clock pins of the four slicers inside sampler_bank, probed for the sampling instants.
SLICER_CLOCKS = {"d0": "xsampler.ck_d0", "d1": "xsampler.ck_d1", "e0": "xsampler.ck_e0", "e1": "xsampler.ck_e1"}


class LaneError(RuntimeError):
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
                raise LaneError("a run outside signoff knows only the typical corner; use `signoff sim` for others")
            folder = (ROOT / "build" / "lane" / arguments.corner).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            header, netlist = _own_header(folder), _own_netlist(folder, arguments.behavioural)
            corner, vdd = "tt", 1.8
            (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        levels = {name: ROOT / "spice" / f"{name}.spice" for name in LEVELS}
        levels["channel"] = ROOT / "channel" / "channel.spice"
        for name in arguments.behavioural:
            if name not in levels:
                raise LaneError(f"no level {name}; levels are {', '.join(levels)}")
            levels[name] = ROOT / "behav" / f"{name}.spice"
        for path in levels.values():
            if not path.is_file():
                raise LaneError(f"{path} is missing")
        return cls(corner, vdd, folder, header, netlist, levels)

    def includes(self, *names):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{self.levels[name]}"' for name in names]
        return "\n".join(lines)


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
    for path in built:
        text = path.read_text()
        text = re.sub(r"(?m)^\*\*\.subckt([^\n]*(?:\n\*\+[^\n]*)*)", lambda match: ".subckt" + match[1].replace("\n*+", "\n+"), text)
        text = re.sub(r"(?m)^\*\*\.ends", ".ends", text)
        text = re.sub(r"(?m)^\.end\s*$", "", text)
        parts.append(text)
    path = folder / "cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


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
        raise LaneError(f"ngspice failed in {name}: {reason}; see {log}")
    for output in outputs:
        if not (setup.folder / output).is_file():
            raise LaneError(f"{name} wrote no {output}; see {log}")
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
    points = prbs.pwl_differential(bits, UI, LINE_EDGE, LINE_SWING)
    return "\n".join([
        "* far end, 50 ohm per side",
        pwl_lines("vfar_p", "far_p", points, LINE_CM, 1.0),
        pwl_lines("vfar_n", "far_n", points, LINE_CM, -1.0),
        "rfar_p far_p tx_p 50",
        "rfar_n far_n tx_n 50",
        "xchannel tx_p tx_n pad_p pad_n channel",
    ])


def bench_clocks():
    high, low = CLOCK_CM + CLOCK_SWING / 2, CLOCK_CM - CLOCK_SWING / 2
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines = ["* quadrature bench clocks, 50 ohm per side"]
    for name, delay in (("i", 0.0), ("q", CLOCK_PERIOD / 4)):
        lines += [f"vck_{name}_p ck_{name}_ps 0 PULSE({low} {high} {delay:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.4e} {CLOCK_PERIOD:.3e})",
                  f"vck_{name}_n ck_{name}_ns 0 PULSE({high} {low} {delay:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.4e} {CLOCK_PERIOD:.3e})",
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
# Slicer loads
# ------------------------------------------------------------------------------

def slicer_loads(nodes):
    return "\n".join(f"xload{k} {nodes} 0 load{k}_p load{k}_n vdd 0 strongarm_slicer" for k in range(4))


# ------------------------------------------------------------------------------
# Step 3: interpolator phase table at the slicers' clock pins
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


def phase_table(setup, codes, name):
    """Rising-edge phase of each slicer's clock pin, modulo the clock period, at each code."""
    stop = TABLE_START + len(codes) * STEP_TIME
    body = "\n".join([
        setup.includes("clocking", "phase_interp", "sampler_bank"), supplies(), "ven en 0 {vdd}", bench_clocks(),
        "xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd 0 bias_gen",
        "xclocking ck_i_p ck_i_n ck_q_p ck_q_n ib_ck_i ib_ck_q cki_p cki_n ckq_p ckq_n clk_ref vdd 0 clocking",
        interpolator_instance(codes, [interpolator.q_code(code) for code in codes], TABLE_START, STEP_TIME),
        "vdin_p din_p 0 1.225", "vdin_n din_n 0 1.175",
        "xsampler din_p din_n pii_p pii_n piq_p piq_n en d0 d1 e0 e1 cki ckq vdd 0 sampler_bank",
        *[f"cload_{node} {node} 0 10f" for node in ("d0", "d1", "e0", "e1")],
        f".tran {TIME_STEP:.0e} {stop:.4e}",
        waveform_output(f"{name}.txt", probe_names())])
    simulate(setup, name, body, [f"{name}.txt"])
    wave = spiceio.read_wrdata(setup.folder / f"{name}.txt", probe_names())
    table = {}
    for slicer, node in SLICER_CLOCKS.items():
        edges = measure.crossings(wave["time"], wave[f"v({node})"] - setup.vdd / 2, direction=1)
        phases = {}
        for index, code in enumerate(codes):
            settled = TABLE_START + index * STEP_TIME + STEP_TIME / 2
            window = edges[(edges > settled) & (edges < settled + STEP_TIME / 2)]
            if len(window) == 0:
                raise LaneError(f"slicer {slicer} saw no clock edge at code {code}")
            phases[code] = measure.circular_median(window, CLOCK_PERIOD)
        table[slicer] = phases
    return table


# ------------------------------------------------------------------------------
# Step 4: slicer aperture behind the clock pins
# ------------------------------------------------------------------------------

# Steps near D0 and D1 rise and those near E0 and E1 fall, so that the data
# toggles four times a cycle and every slicer sees the same polarity each time.
STEP_SIGNS = {"d0": 1, "e0": -1, "d1": 1, "e1": -1}


def aperture_offsets():
    return APERTURE_FROM + APERTURE_STEP * np.arange(APERTURE_COUNT)


def aperture_data(phases):
    """Differential data steps placed from each slicer's clock-pin phase, one cycle an offset."""
    offsets = aperture_offsets()
    steps = []
    for cycle, offset in enumerate(offsets):
        base = TABLE_START + cycle * CLOCK_PERIOD
        for slicer, sign in STEP_SIGNS.items():
            steps.append((base + phases[slicer] + offset, sign))
    steps.sort()
    level = -steps[0][1]
    points = [(0.0, level)]
    for time, sign in steps:
        points += [(time - APERTURE_EDGE / 2, level), (time + APERTURE_EDGE / 2, sign)]
        level = sign
    return points


def measure_aperture(setup, phases):
    """Sampling instant of each slicer after its clock-pin crossing.

    Every cycle puts one small data step near each slicer's edge, the offset
    growing by APERTURE_STEP a cycle. A slicer reads the new level while the
    step comes before its sampling instant and the old one after it.
    """
    stop = TABLE_START + (APERTURE_COUNT + 1) * CLOCK_PERIOD
    points = aperture_data(phases)
    half = APERTURE_SWING / 4
    probes = probe_names() + ["v(din_p)", "v(din_n)", *[f"v({slicer})" for slicer in SLICER_CLOCKS]]
    body = "\n".join([
        setup.includes("clocking", "phase_interp", "sampler_bank"), supplies(), "ven en 0 {vdd}", bench_clocks(),
        "xbias iref en ib_ctle1 ib_ctle2 ib_pi_i ib_pi_q ib_ck_i ib_ck_q vdd 0 bias_gen",
        "xclocking ck_i_p ck_i_n ck_q_p ck_q_n ib_ck_i ib_ck_q cki_p cki_n ckq_p ckq_n clk_ref vdd 0 clocking",
        interpolator_instance([APERTURE_CODE], [interpolator.q_code(APERTURE_CODE)]),
        pwl_lines("vstep_p", "step_p", points, LINE_CM, half),
        pwl_lines("vstep_n", "step_n", points, LINE_CM, -half),
        f"rstep_p step_p din_p {DATA_SOURCE_R}", f"rstep_n step_n din_n {DATA_SOURCE_R}",
        "cw_din_p din_p 0 30f", "cw_din_n din_n 0 30f",
        "xsampler din_p din_n pii_p pii_n piq_p piq_n en d0 d1 e0 e1 cki ckq vdd 0 sampler_bank",
        *[f"cload_{node} {node} 0 10f" for node in ("d0", "d1", "e0", "e1")],
        f".tran {TIME_STEP:.0e} {stop:.4e}",
        waveform_output("aperture.txt", probes)])
    simulate(setup, "aperture", body, ["aperture.txt"])
    wave = spiceio.read_wrdata(setup.folder / "aperture.txt", probes)
    return aperture_figures(wave, setup.vdd, phases)


def aperture_figures(wave, vdd, phases):
    """Aperture of each slicer from a sweep run's waveform."""
    time = wave["time"]
    diff = wave["v(din_p)"] - wave["v(din_n)"]
    data_edges = measure.crossings(time, diff)
    result = {}
    for slicer, node in SLICER_CLOCKS.items():
        clock = measure.crossings(time, wave[f"v({node})"] - vdd / 2, direction=1)
        offsets, after = [], []
        for cycle in range(APERTURE_COUNT):
            expected = TABLE_START + cycle * CLOCK_PERIOD + phases[slicer]
            edge = clock[np.abs(clock - expected) < CLOCK_PERIOD / 4]
            if len(edge) != 1:
                raise LaneError(f"slicer {slicer} has {len(edge)} clock edges in aperture cycle {cycle}")
            near = data_edges[np.abs(data_edges - edge[0] - APERTURE_FROM - cycle * APERTURE_STEP) < 60e-12]
            if len(near) != 1:
                raise LaneError(f"slicer {slicer} has {len(near)} data steps near its edge in aperture cycle {cycle}")
            decision = measure.sample(time, wave[f"v({slicer})"], [edge[0] + CLOCK_PERIOD / 2])[0] > vdd / 2
            offsets.append(near[0] - edge[0])
            after.append(decision == (STEP_SIGNS[slicer] > 0))
        result[slicer] = flip_point(np.array(offsets), np.array(after), slicer)
    return result


def flip_point(offsets, new_level, name):
    """Midpoint between the last step read as the new level and the first read as the old one.

    The steps must run early to late, and the slicer must read the new level
    for every step before the flip and the old level for every step after it.
    """
    if len(offsets) < 3 or np.any(np.diff(offsets) <= 0):
        raise LaneError(f"slicer {name}: the aperture steps do not run early to late")
    flips = np.flatnonzero(new_level[:-1] != new_level[1:])
    if len(flips) != 1 or not new_level[0] or new_level[-1]:
        raise LaneError(f"slicer {name}: decisions over the aperture sweep are not one clean flip ({new_level.astype(int).tolist()})")
    return float((offsets[flips[0]] + offsets[flips[0] + 1]) / 2)


# ------------------------------------------------------------------------------
# Step 5: the whole lane
# ------------------------------------------------------------------------------

OUTPUTS = [f"data{k}" for k in range(8)] + [f"edge{k}" for k in range(8)] + ["clk_250", "clk_ref"]
LANE_PROBES = ["v(xlane.din_p)", "v(xlane.din_n)", *[f"v({name})" for name in OUTPUTS],
               *probe_names("xlane."), "i(vdd)"]


def run_lane(setup, trim, code):
    bits = prbs.prbs7(LANE_BITS)
    stop = LANE_BITS * UI
    body = "\n".join([
        setup.includes("channel", *LEVELS), supplies(), far_end(bits), bench_clocks(),
        logic_levels("trim", trim, 5), line_sources("i", [code]), line_sources("q", [interpolator.q_code(code)]),
        "ven_bias en_bias 0 {vdd}", "ven_clk en_clk 0 {vdd}",
        "vrst rst 0 PWL(0 {vdd} 6n {vdd} 6.05n 0)",
        "rrext rext 0 1.6k", "vstrobe cal_strobe 0 0",
        "xlane pad_p pad_n ck_i_p ck_i_n ck_q_p ck_q_n iref rext trim0 trim1 trim2 trim3 trim4",
        f"+ {line_nodes('i')}", f"+ {line_nodes('q')}", "+ en_bias en_clk rst cal_strobe",
        "+ " + " ".join(OUTPUTS) + " cal_hi vdd 0 rx_lane",
        *[f"cload_{name} {name} 0 10f" for name in OUTPUTS + ["cal_hi"]],
        f".tran {TIME_STEP:.0e} {stop:.4e}",
        waveform_output("lane.txt", LANE_PROBES)])
    _, cpu = simulate(setup, "lane", body, ["lane.txt"])
    return bits, spiceio.read_wrdata(setup.folder / "lane.txt", LANE_PROBES), cpu


def received_bits(wave, vdd, start):
    edges = measure.crossings(wave["time"], wave["v(clk_250)"] - vdd / 2, direction=1)
    edges = edges[(edges > start) & (edges < wave["time"][-1])]
    if len(edges) < 8:
        raise LaneError(f"only {len(edges)} word clock edges after settling; the demux clock does not run")
    words = []
    for edge in edges:
        levels = [measure.sample(wave["time"], wave[f"v(data{k})"], [edge])[0] for k in range(8)]
        words.append(sum(int(level > vdd / 2) << k for k, level in enumerate(levels)))
    return measure.serialise_words(words, 8), edges


def slicer_edges(wave, vdd, slicer, aperture, start, stop):
    node = f"v(xlane.{SLICER_CLOCKS[slicer]})"
    edges = measure.crossings(wave["time"], wave[node] - vdd / 2, direction=1) + aperture
    return edges[(edges > start) & (edges < stop)]


def match_latency(received, bits, first_slot, max_latency):
    """Latency in bits that best matches a stream starting at first_slot to the bits sent.

    received[i] is compared with bits[first_slot + i - latency], every i whose
    sent bit exists. Returns (latency, errors, compared); a tie goes to the
    smaller latency.
    """
    received = np.asarray(received)
    best = None
    for latency in range(max_latency + 1):
        index = first_slot - latency + np.arange(len(received))
        valid = (index >= 0) & (index < len(bits))
        errors = int(np.count_nonzero(received[valid] != bits[index[valid]]))
        if best is None or errors < best[1]:
            best = (latency, errors, int(np.count_nonzero(valid)))
    if best[2] < 2 * max_latency:
        raise LaneError(f"only {best[2]} bits could be compared")
    return best


def lane_figures(setup, bits, wave, model=None):
    """Figures of a lane run; with the model's slicer input on the same time axis,
    also the model's eye by the same method at the same instants and bits."""
    start, stop = SETTLE_BITS * UI, wave["time"][-1] - 2 * UI

    # Words against the bits sent; a received bit lags its sent slot by the lane's latency.
    received, edges = received_bits(wave, setup.vdd, start)
    lag, errors, compared = match_latency(received, bits, int(edges[0] / UI), MAX_LAG)

    # Front-end delay in bits, from the signs at every data sampling instant.
    diff = wave["v(xlane.din_p)"] - wave["v(xlane.din_n)"]
    edges = {slicer: slicer_edges(wave, setup.vdd, slicer, setup.aperture[slicer], start, stop) for slicer in ("d0", "d1")}
    instants = np.sort(np.concatenate(list(edges.values())))
    slots = np.floor(instants / UI).astype(int)
    if np.any(np.diff(slots) != 1):
        raise LaneError("the data sampling instants do not fall one to a bit; the sampler clocks are not at half rate")
    decisions = (measure.sample(wave["time"], diff, instants) > 0).astype(np.uint8)
    delay, decision_errors, _ = match_latency(decisions, bits, slots[0], MAX_LAG)

    # Eye of each data slicer on its own sampling grid, classified by the bits sent.
    heights, widths, grids, model_heights, model_widths = [], [], [], [], []
    for slicer, found in edges.items():
        phase = measure.circular_median(found, 2 * UI)
        grid = phase + 2 * UI * np.arange(np.ceil((start - phase) / (2 * UI)), np.floor((stop - phase) / (2 * UI)) + 1)
        known = bits[np.floor(grid / UI).astype(int) - delay]
        height, width = measure.inner_eye(wave["time"], diff, grid, known)
        heights.append(height)
        widths.append(width)
        grids.append(grid)
        if model is not None:
            height, width = measure.inner_eye(wave["time"], model, grid, known)
            model_heights.append(height)
            model_widths.append(width)
    _, height = measure.worst(heights, "min")
    _, width = measure.worst(widths, "min")
    agreement = {}
    if model is not None:
        _, model_height = measure.worst(model_heights, "min")
        _, model_width = measure.worst(model_widths, "min")
        if height <= 0:
            raise LaneError("the transistor eye is closed, so the model cannot be compared with it")
        agreement = {"model_eye_height_mv": model_height * 1e3, "model_eye_width_ui": model_width / UI,
                     "eye_height_error_pct": 100 * abs(model_height - height) / height}

    energy = measure.energy_per_bit(wave["time"], wave["i(vdd)"], setup.vdd, BIT_RATE, start, stop)
    return {
        "bit_errors": errors, "bits_compared": compared, "bit_latency": lag,
        "eye_height_mv": height * 1e3, "eye_width_ui": width / UI,
        "eye_height_d0_mv": heights[0] * 1e3, "eye_height_d1_mv": heights[1] * 1e3,
        "front_end_delay_bits": delay, "slicer_input_decision_errors": decision_errors,
        "energy_pj_per_bit": energy * 1e12, **agreement,
    }, (wave["time"], diff, np.sort(np.concatenate(grids)))


# ------------------------------------------------------------------------------
# Codes from the logic
# ------------------------------------------------------------------------------

def locked_code(setup, parameters):
    """cdr_filter's locked code, rx_logic in Icarus closed around this corner's model."""
    from . import logic

    folder = (setup.folder / "logic").resolve()
    path = (setup.folder / "parameters.json").resolve()
    parameters.save(path)
    try:
        records = logic.run_cases(folder, test_module="lane_lock", extra_env={"LANE_PARAMETERS": str(path)})
    except logic.BenchError as error:
        raise LaneError(f"the logic around the model could not run: {error}") from None
    if len(records) != 1:
        raise LaneError(f"the lock run gave {len(records)} results, not one")
    record = records[0]
    if not record["finished"] or int(record["failed"]):
        raise LaneError("the logic did not lock around the model: " + "; ".join(record["messages"] or ["no message"]))
    missing = {"locked_code", "words_to_lock", "code_spread"} - set(record["figures"])
    if missing:
        raise LaneError(f"the lock run printed no {', '.join(sorted(missing))}")
    return record["figures"]


# ------------------------------------------------------------------------------
# Eye plot
# ------------------------------------------------------------------------------

def plot_eye(path, time, diff, instants, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phase = measure.circular_median(instants, UI)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    keep = time > SETTLE_BITS * UI
    folded = np.mod(time[keep] - phase + UI, 2 * UI)
    order = np.argsort(time[keep])
    breaks = np.where(np.diff(folded[order]) < 0)[0] + 1
    for segment_t, segment_v in zip(np.split(folded[order], breaks), np.split(diff[keep][order], breaks)):
        axes.plot(segment_t / UI, segment_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axvline(1.0, color="tab:red", linewidth=1.0, label="data sampling instant")
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input (mV differential)")
    axes.set_title(title)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def logged_apertures(log):
    """The apertures a finished lane run printed, in seconds, one for every slicer."""
    if not log.exists():
        raise LaneError(f"{log} is missing, so the run's apertures are unknown")
    found = dict(re.findall(r"(?m)^aperture_(\w+)_ps = (\S+)$", log.read_text()))
    missing = [slicer for slicer in SLICER_CLOCKS if slicer not in found]
    if missing:
        raise LaneError(f"{log} prints no aperture for {', '.join(missing)}")
    return {slicer: float(found[slicer]) * 1e-12 for slicer in SLICER_CLOCKS}


def replot(folder, plot):
    """Figures and eye of a finished lane run, read back from its waveform file."""
    wave = spiceio.read_wrdata(folder / "lane.txt", LANE_PROBES)
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (folder.parent / "header.spice").read_text())[1])
    bits = prbs.prbs7(int(round(wave["time"][-1] / UI)))
    setup = Setup(folder.parent.name, vdd, folder, None, None)
    setup.aperture = logged_apertures(folder.parent / "command.log")
    figures, eye = lane_figures(setup, bits, wave)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if plot:
        plot_eye(plot, *eye, f"Slicer input at {folder.parent.name}, PRBS7, schematic")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bonedge.lane")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", default="", help="levels taken from behav/, with commas between them")
    parser.add_argument("--plot", help="write the slicer-input eye to this PNG")
    parser.add_argument("--trim", type=int, help="skip the trim search and use this code")
    parser.add_argument("--code", type=int, help="skip the crossing and phase-table runs and use this code_i")
    parser.add_argument("--from-run", type=Path, help="measure and plot the lane waveform of an earlier run folder without simulating")
    arguments = parser.parse_args(argv)
    arguments.behavioural = [name for name in arguments.behavioural.split(",") if name]

    # The calibration and the model import this module, so they come in here.
    from . import calibration
    from .model import eye as model_eye
    from .model.blocks import block_parameters

    try:
        if arguments.from_run:
            return replot(arguments.from_run, arguments.plot)
        setup = Setup.from_environment(arguments)
        print(f"note: lane at {setup.corner} on transistors" + (f", behavioural {', '.join(arguments.behavioural)}" if arguments.behavioural else ""))

        if arguments.trim is None:
            result = calibration.calibrate(setup)
            trim = result.code
            print("note: trim code from term_cal in d_cosim against the replica and comparator on transistors")
            print(f"trim_code = {trim}\ncal_fail = {int(result.fail)}\ncal_timed_out = {int(result.timed_out)}")
        else:
            trim = arguments.trim
            print(f"note: trim code {trim} given on the command line")

        # Model steps: block runs at this corner, then the pulse response
        parameters, _ = block_parameters(setup, trim, log=lambda text: print(f"note: {text}"))
        setup.aperture = dict(parameters.aperture)
        print(f"note: sampling instants are the slicer clock-pin crossings plus the apertures of this corner's sweep at code {APERTURE_CODE}")
        for slicer, value in setup.aperture.items():
            print(f"aperture_{slicer}_ps = {value * 1e12:.1f}")

        if arguments.code is None:
            lock = locked_code(setup, parameters)
            code = int(lock["locked_code"])
            print("note: code_i is cdr_filter's median code over 256 tracking words, rx_logic in Icarus closed around this corner's model")
            print(f"words_to_lock = {lock['words_to_lock']}\ncode_spread = {lock['code_spread']}")
            print(f"code_i = {code}\ncode_q = {interpolator.q_code(code)}")
        else:
            code = arguments.code
            print(f"note: interpolator code {code} given on the command line")

        bits, wave, cpu = run_lane(setup, trim, code)
        model = model_eye.waveform(parameters, bits, wave["time"])
        print("note: the model eye superposes the model's pulse response over the same PRBS7 bits, read at the lane's own data sampling instants")
        figures, eye = lane_figures(setup, bits, wave, model)
        print(f"lane_bits_simulated = {LANE_BITS}")
        print(f"lane_cpu_s = {cpu:.1f}")
        print(f"cpu_seconds_per_bit = {cpu / LANE_BITS:.3f}")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        if arguments.plot:
            plot_eye(arguments.plot, *eye, f"Slicer input at {setup.corner}, PRBS7, schematic")
    except (LaneError, measure.MeasurementError) as error:
        print(f"Error: {error}")
        return 1
    return 0


# Run as a module, this file is __main__, and the model would import a second
# copy with other exception classes, so the entry is the package's own copy.
if __name__ == "__main__":
    from bonedge.lane import main as entry
    sys.exit(entry())
