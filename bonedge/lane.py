# ------------------------------------------------------------------------------
# lane.py  Transistor lane run: codes, PRBS7, eye and energy
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import calibration, interpolator, measure, prbs, spiceio
from .decks import (BIT_RATE, CLOCK_PERIOD, LEVELS, SETTLE_BITS, SLICER_CLOCKS, TIME_STEP, UI, DeckError, Setup,
                    bench_clocks, far_end, line_nodes, line_sources, logic_levels, probe_names, simulate, supplies,
                    waveform_output)
from .model import ctle as model_ctle
from .model import eye as model_eye
from .model.blocks import APERTURE_CODE, block_parameters

# ------------------------------------------------------------------------------
# Lane constants
# ------------------------------------------------------------------------------

RUN_BITS       = 192       # bits simulated in each run
COMPARED_BITS  = 128       # bits of each run sampled after settling and compared
MAX_LAG        = 40
RESET_RELEASE  = 6.05e-9
CLOCK_SOURCE_R = 50
MARGIN_END     = 4e-9      # latch changes this close to a run's end are left out, as in the demux bench

# The second run's far end starts at stream bit 128, which is even and a
# whole number of words, so every stream bit keeps its slicer and its place
# in the word and both runs share one latency. Its compared bits then follow
# the first run's exactly. PRBS7's period of 127 is odd, so a second run
# restarted from the seed would compare the first run's bits again.
RUN_STARTS = (0, 128)


class LaneError(DeckError):
    pass


def run_bits(start):
    """The far end's bits of a run that starts at stream bit start."""
    if start % 8:
        raise LaneError(f"a run must start on a word boundary of the stream, not at bit {start}")
    return prbs.prbs7(start + RUN_BITS)[start:]


def compared_window(delay):
    """Run-relative sent bits that are compared, those sampled in slots SETTLE_BITS onward."""
    first = SETTLE_BITS - delay
    if first < 0 or first + COMPARED_BITS >= RUN_BITS:
        raise LaneError(f"a front-end delay of {delay} bits leaves no settled window of {COMPARED_BITS} bits")
    return first, first + COMPARED_BITS


# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

OUTPUTS = [f"data{k}" for k in range(8)] + [f"edge{k}" for k in range(8)] + ["clk_250", "clk_ref"]
CLOCK_PINS = [(f"ck_{name}_{side}s", f"ck_{name}_{side}") for name in "iq" for side in "pn"]


def demux_latches():
    """Every latch and flop of the demux as (input, enable, closing edge), staircase first."""
    entries = [("d0", "xdemux.ck_p", -1), ("xdemux.d0_high", "xdemux.ck_n", -1),
               ("e0", "xdemux.ck_p", 1), ("d1", "xdemux.ck_p", 1)]
    for stream, source in (("d0", "xdemux.d0_retimed"), ("e0", "xdemux.e0_retimed"),
                           ("d1", "xdemux.d1_retimed"), ("e1", "e1")):
        cell = f"xdemux.xdemux_{stream}"
        entries += [(source, "xdemux.div2", 1), (source, f"{cell}.div2_n", 1),
                    (f"{cell}.odd_capture", "xdemux.div2", 1),
                    (f"{cell}.odd", f"{cell}.div4_n", 1), (f"{cell}.even", f"{cell}.div4_n", 1),
                    (f"{cell}.q0_capture", "xdemux.div4", 1), (f"{cell}.q1_capture", "xdemux.div4", 1),
                    (f"{cell}.odd", "xdemux.div4", 1), (f"{cell}.even", "xdemux.div4", 1)]
    return [(f"v(xlane.{data})", f"v(xlane.{enable})", closing) for data, enable, closing in entries]


DEMUX_NODES = sorted({node for data, enable, _ in demux_latches() for node in (data, enable)})
LANE_PROBES = ["v(xlane.din_p)", "v(xlane.din_n)", *[f"v({name})" for name in OUTPUTS],
               *probe_names("xlane."), "i(vdd)", *[f"v({node})" for pair in CLOCK_PINS for node in pair],
               *DEMUX_NODES]


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

@dataclass
class LaneRun:
    start: int
    bits: np.ndarray
    wave: dict
    cpu: float = 0.0


def run_lane(setup, trim, code, number, start):
    bits = run_bits(start)
    name = f"lane{number}"
    body = "\n".join([
        setup.includes("channel", *LEVELS), supplies(), far_end(bits), bench_clocks(),
        logic_levels("trim", trim, 5), line_sources("i", [code]), line_sources("q", [interpolator.q_code(code)]),
        "ven_bias en_bias 0 {vdd}", "ven_clk en_clk 0 {vdd}",
        f"vrst rst 0 PWL(0 {{vdd}} {RESET_RELEASE - 50e-12:.4e} {{vdd}} {RESET_RELEASE:.4e} 0)",
        "rrext rext 0 1.6k", "vstrobe cal_strobe 0 0",
        "xlane pad_p pad_n ck_i_p ck_i_n ck_q_p ck_q_n iref rext trim0 trim1 trim2 trim3 trim4",
        f"+ {line_nodes('i')}", f"+ {line_nodes('q')}", "+ en_bias en_clk rst cal_strobe",
        "+ " + " ".join(OUTPUTS) + " cal_hi vdd 0 rx_lane",
        *[f"cload_{output} {output} 0 10f" for output in OUTPUTS + ["cal_hi"]],
        "* At ss_cold every operating-point method failed on the refitted channel, with",
        "* a resistor expression overflowing at the pads; a 1 Tohm shunt on each node",
        "* lets gmin stepping converge and draws at most a few picoamperes.",
        ".options rshunt=1e12",
        f".tran {TIME_STEP:.0e} {RUN_BITS * UI:.4e}",
        waveform_output(f"{name}.txt", LANE_PROBES)])
    _, cpu = simulate(setup, name, body, [f"{name}.txt"])
    return LaneRun(start, bits, spiceio.read_wrdata(setup.folder / f"{name}.txt", LANE_PROBES), cpu)


def run_lanes(setup, trim, code):
    """Both runs side by side, one ngspice process each; returns the runs and the wall time."""
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(RUN_STARTS)) as pool:
        jobs = [pool.submit(run_lane, setup, trim, code, number, start)
                for number, start in enumerate(RUN_STARTS, 1)]
        runs = [job.result() for job in jobs]
    return runs, time.monotonic() - began


# ------------------------------------------------------------------------------
# Words and sampling instants
# ------------------------------------------------------------------------------

def received_words(wave, vdd):
    """Data and edge streams read at every word clock edge after reset, and the edges."""
    edges = measure.crossings(wave["time"], wave["v(clk_250)"] - vdd / 2, direction=1)
    edges = edges[(edges > RESET_RELEASE) & (edges < wave["time"][-1])]
    if len(edges) < 8:
        raise LaneError(f"only {len(edges)} word clock edges after reset; the demux clock does not run")
    streams = []
    for kind in ("data", "edge"):
        levels = np.array([measure.sample(wave["time"], wave[f"v({kind}{k})"], edges) for k in range(8)])
        streams.append((levels.T > vdd / 2).astype(np.uint8).reshape(-1))
    return streams[0], streams[1], edges


def slicer_edges(wave, vdd, slicer, aperture, start, stop):
    node = f"v(xlane.{SLICER_CLOCKS[slicer]})"
    edges = measure.crossings(wave["time"], wave[node] - vdd / 2, direction=1) + aperture
    return edges[(edges > start) & (edges < stop)]


def settled_window(wave):
    return SETTLE_BITS * UI, wave["time"][-1] - 2 * UI


def grid(phase, first_slot, count):
    """Instants at phase modulo 2 UI whose slots lie in [first_slot, first_slot + count)."""
    first = np.ceil((first_slot * UI - phase) / (2 * UI))
    last = np.floor(((first_slot + count) * UI - phase) / (2 * UI) - 1e-9)
    return phase + 2 * UI * np.arange(first, last + 1)


# ------------------------------------------------------------------------------
# Demux timing and energy
# ------------------------------------------------------------------------------

def demux_margins(runs, vdd):
    """Least setup and hold over every demux latch and run, with the latch of each."""
    setup, hold = (np.inf, ""), (np.inf, "")
    for run in runs:
        start, stop = SETTLE_BITS * UI, run.wave["time"][-1] - MARGIN_END
        for data, enable, closing in demux_latches():
            found = measure.latch_margins(run.wave["time"], run.wave[data], run.wave[enable], vdd / 2, closing, start, stop)
            label = f"{data[2:-1]} on the {'rising' if closing > 0 else 'falling'} edge of {enable[2:-1]}"
            setup = min(setup, (found[0], label))
            hold = min(hold, (found[1], label))
    return setup, hold


def energy(runs, vdd):
    """Energy per bit from vdd and from the bench clocks, each averaged over every run's window."""
    supply = clock = length = 0.0
    for run in runs:
        wave = run.wave
        start, stop = settled_window(wave)
        supply += measure.energy_per_bit(wave["time"], wave["i(vdd)"], vdd, BIT_RATE, start, stop) * (stop - start)
        power = sum(measure.pin_power(wave["time"], wave[f"v({source})"], wave[f"v({pin})"], CLOCK_SOURCE_R, start, stop)
                    for source, pin in CLOCK_PINS)
        clock += power / BIT_RATE * (stop - start)
        length += stop - start
    return supply / length, clock / length


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def lane_figures(setup, runs, models=None, predicted=None):
    """Figures of the lane runs, and notes that name where the worst cases are.

    With the model's slicer input on each run's time axis, the model's eye
    and its rms difference are read by the same method at the same instants
    and bits. With the phases the model predicts for D0 and D1, their error
    against the run's own sampling instants is given too.
    """
    notes = []
    for number, run in enumerate(runs, 1):
        missing = [probe for probe in ["time", *LANE_PROBES] if probe not in run.wave]
        if missing:
            raise LaneError(f"run {number} holds no {', '.join(missing[:3])}{' and more' if len(missing) > 3 else ''}")

    # Front-end delay in bits, from the signs at every data sampling instant
    decisions, slicer_found = [], {"d0": [], "d1": []}
    for run in runs:
        wave = run.wave
        start, stop = settled_window(wave)
        diff = wave["v(xlane.din_p)"] - wave["v(xlane.din_n)"]
        found = {slicer: slicer_edges(wave, setup.vdd, slicer, setup.aperture[slicer], start, stop) for slicer in slicer_found}
        for slicer, edges in found.items():
            slicer_found[slicer].append(edges)
        instants = np.sort(np.concatenate(list(found.values())))
        slots = np.floor(instants / UI).astype(int)
        if len(slots) < 2 or np.any(np.diff(slots) != 1):
            raise LaneError("the data sampling instants do not fall one to a bit; the sampler clocks are not at half rate")
        signs = (measure.sample(wave["time"], diff, instants) > 0).astype(np.uint8)
        decisions.append((signs, slots[0], run.bits, (0, RUN_BITS)))
    delay, decision_errors, _ = measure.shared_latency(decisions, MAX_LAG)
    window = compared_window(delay)

    # Words against the bits sent, one latency for every run
    words = [received_words(run.wave, setup.vdd) for run in runs]
    streams = [(data, int(edges[0] / UI), run.bits, window) for run, (data, _, edges) in zip(runs, words)]
    latency, errors, _ = measure.shared_latency(streams, MAX_LAG)
    before, samples, after, stream_bits = [], [], [], []
    for run, (data, edge_bits, edges) in zip(runs, words):
        kept, sent = measure.compared_pairs(data.size, int(edges[0] / UI), latency, *window)
        before.append(run.bits[sent])
        samples.append(edge_bits[kept])
        after.append(run.bits[sent + 1])
        stream_bits.append(run.start + sent)
    compared = measure.distinct_count(stream_bits)

    # Edge words and the votes they give
    before, samples, after = (np.concatenate(parts) for parts in (before, samples, after))
    edge_checked, edge_errors = measure.edge_check(before, samples, after)
    early, late = measure.alexander_votes(before, samples, after)

    # Eye of each data slicer over both runs, classified by the bits sent
    heights, widths, model_heights, model_widths, grids = [], [], [], [], []
    lane_samples, model_samples = [], []
    for slicer, found in slicer_found.items():
        phase = measure.circular_median(np.concatenate(found), 2 * UI)
        eye_runs, model_runs = [], []
        for index, run in enumerate(runs):
            instants = grid(phase, SETTLE_BITS, COMPARED_BITS)
            known = run.bits[np.floor(instants / UI).astype(int) - delay]
            diff = run.wave["v(xlane.din_p)"] - run.wave["v(xlane.din_n)"]
            eye_runs.append((run.wave["time"], diff, instants, known))
            grids.append((index, instants))
            if models is not None:
                model_runs.append((run.wave["time"], models[index], instants, known))
                lane_samples.append(measure.sample(run.wave["time"], diff, instants))
                model_samples.append(measure.sample(run.wave["time"], models[index], instants))
        height, width = measure.inner_eye_runs(eye_runs)
        heights.append(height)
        widths.append(width)
        if models is not None:
            height, width = measure.inner_eye_runs(model_runs)
            model_heights.append(height)
            model_widths.append(width)
    _, height = measure.worst(heights, "min")
    _, width = measure.worst(widths, "min")

    # Model against transistors
    agreement = {}
    if models is not None:
        if height <= 0:
            raise LaneError("the transistor eye is closed, so the model cannot be compared with it")
        _, model_height = measure.worst(model_heights, "min")
        _, model_width = measure.worst(model_widths, "min")
        rms = measure.rms_difference(np.concatenate(lane_samples), np.concatenate(model_samples))
        agreement = {"model_eye_height_mv": model_height * 1e3, "model_eye_width_ui": model_width / UI,
                     "eye_height_error_pct": 100 * abs(model_height - height) / height,
                     "model_rms_error_mv": rms * 1e3}
    if predicted is not None:
        errors_ps = {slicer: measure.phase_error(np.concatenate(found), predicted[slicer], CLOCK_PERIOD) * 1e12
                     for slicer, found in slicer_found.items()}
        worst_slicer = max(errors_ps, key=lambda slicer: abs(errors_ps[slicer]))
        agreement.update({"model_phase_error_ps": abs(errors_ps[worst_slicer]),
                          **{f"model_phase_error_{slicer}_ps": value for slicer, value in errors_ps.items()}})

    # Demux margins and energy
    (setup_margin, setup_at), (hold_margin, hold_at) = demux_margins(runs, setup.vdd)
    notes.append(f"least demux setup at {setup_at}, least hold at {hold_at}")
    supply, clock = energy(runs, setup.vdd)

    figures = {
        "bit_errors": errors, "bits_compared": compared, "bit_latency": latency,
        "edge_bits_checked": edge_checked, "edge_errors": edge_errors,
        "votes_early": early, "votes_late": late, "vote_imbalance": measure.vote_imbalance(early, late),
        "eye_height_mv": height * 1e3, "eye_width_ui": width / UI,
        "eye_height_d0_mv": heights[0] * 1e3, "eye_height_d1_mv": heights[1] * 1e3,
        "front_end_delay_bits": delay, "slicer_input_decision_errors": decision_errors,
        "demux_setup_margin_ps": setup_margin * 1e12, "demux_hold_margin_ps": hold_margin * 1e12,
        "energy_pj_per_bit": (supply + clock) * 1e12,
        "energy_vdd_pj_per_bit": supply * 1e12, "energy_clock_pj_per_bit": clock * 1e12,
        **agreement,
    }
    first = runs[0].wave
    eye = (first["time"], first["v(xlane.din_p)"] - first["v(xlane.din_n)"],
           np.sort(np.concatenate([instants for index, instants in grids if index == 0])))
    return figures, eye, notes


# ------------------------------------------------------------------------------
# Model slicer input
# ------------------------------------------------------------------------------

def model_slicer_input(parameters, bits, time_axis):
    """The model's slicer input for a far end at rest before bit 0, as in the runs."""
    linear = model_eye.rest_waveform(parameters.pulse_time(), parameters.pulse, bits, time_axis)
    return model_ctle.compress(parameters.curve(), linear)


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
    """Figures and eye of finished lane runs, read back from their waveform files."""
    runs = [LaneRun(start, run_bits(start), spiceio.read_wrdata(folder / f"lane{number}.txt", LANE_PROBES))
            for number, start in enumerate(RUN_STARTS, 1)]
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (folder.parent / "header.spice").read_text())[1])
    setup = Setup(folder.parent.name, vdd, folder, None, None)
    setup.aperture = logged_apertures(folder.parent / "command.log")
    figures, eye, notes = lane_figures(setup, runs)
    for note in notes:
        print(f"note: {note}")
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

    try:
        if arguments.from_run:
            return replot(arguments.from_run, arguments.plot)
        setup = Setup.from_environment(arguments)
        print(f"note: lane at {setup.corner} on transistors" + (f", behavioural {', '.join(arguments.behavioural)}" if arguments.behavioural else ""))
        print(f"note: levels from extracted layout: {', '.join(sorted(setup.drawn())) or 'none'}")

        if arguments.trim is None:
            result = calibration.calibrate(setup)
            trim = result.code
            print("note: trim code from term_cal in d_cosim against the replica and comparator on transistors")
            print(f"trim_code = {trim}\ncal_fail = {int(result.fail)}\ncal_timed_out = {int(result.timed_out)}")
        else:
            trim = arguments.trim
            print(f"note: trim code {trim} given on the command line")

        # Model steps: block runs at this corner, then the pulse response
        parameters, block_cpu = block_parameters(setup, trim)
        for deck, cpu in block_cpu.items():
            print(f"block_cpu_{deck}_s = {cpu:.1f}")
        print("note: the model's CTLE output carries the delay and gain fitted to a transient of the CTLE with clocked slicers")
        print(f"ctle_large_signal_delay_ps = {parameters.ctle_delay * 1e12:.2f}\nctle_large_signal_gain = {parameters.ctle_gain:.4f}")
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

        runs, wall = run_lanes(setup, trim, code)
        models = [model_slicer_input(parameters, run.bits, run.wave["time"]) for run in runs]
        predicted = {slicer: parameters.sampling_phase(slicer, code) for slicer in ("d0", "d1")}
        print(f"note: {len(runs)} transistor runs side by side from stream bits {', '.join(map(str, RUN_STARTS))}, "
              f"each from a far end at rest, {SETTLE_BITS} bits of settling and {COMPARED_BITS} bits compared")
        print("note: the model eye superposes the model's pulse response over the same PRBS7 bits, read at the lane's own data sampling instants")
        figures, eye, notes = lane_figures(setup, runs, models, predicted)
        for note in notes:
            print(f"note: {note}")
        cpu = sum(run.cpu for run in runs)
        simulated = RUN_BITS * len(runs)
        print(f"lane_wall_s = {wall:.1f}")
        print(f"lane_cpu_s = {cpu:.1f}")
        for number, run in enumerate(runs, 1):
            print(f"lane_cpu_run{number}_s = {run.cpu:.1f}")
        print(f"lane_bits_simulated = {simulated}")
        print(f"cpu_seconds_per_bit = {cpu / simulated:.3f}")
        print(f"cpu_seconds_per_compared_bit = {cpu / figures['bits_compared']:.3f}")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        if arguments.plot:
            plot_eye(arguments.plot, *eye, f"Slicer input at {setup.corner}, PRBS7, schematic")
    except (DeckError, measure.MeasurementError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
