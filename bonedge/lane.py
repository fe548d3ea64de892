# ------------------------------------------------------------------------------
# lane.py  Transistor lane run: codes, PRBS7, eye and energy
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import calibration, interpolator, measure, prbs, spiceio
from .decks import (BIT_RATE, LANE_BITS, LEVELS, SETTLE_BITS, SLICER_CLOCKS, TIME_STEP, UI, DeckError, Setup,
                    bench_clocks, far_end, line_nodes, line_sources, logic_levels, probe_names, simulate,
                    supplies, waveform_output)
from .model import eye as model_eye
from .model.blocks import APERTURE_CODE, block_parameters

# ------------------------------------------------------------------------------
# Lane constants
# ------------------------------------------------------------------------------

MAX_LAG = 100


class LaneError(DeckError):
    pass


# ------------------------------------------------------------------------------
# Whole lane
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
        parameters, block_cpu = block_parameters(setup, trim)
        for deck, cpu in block_cpu.items():
            print(f"block_cpu_{deck}_s = {cpu:.1f}")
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
    except (DeckError, measure.MeasurementError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
