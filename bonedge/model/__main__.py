# ------------------------------------------------------------------------------
# __main__.py  Model bench: block runs, eyes, budgets, loop
# ------------------------------------------------------------------------------

import argparse
import math
import resource
import sys
from time import process_time

import numpy as np

from bonedge import calibration, decks, interpolator, measure, prbs
from bonedge.measure import MeasurementError

from . import ctle, eye, loop, pulse
from .blocks import APERTURE_CODE, block_parameters, model_setup
from .parameters import CODE_STEP, Parameters

UI = eye.UI

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

PPM            = 300
TRACK_BITS     = 102_400                 # each way, after lock
RELOCK_IDLE    = (4, 60, 104, 150, 3000) # word clocks in idle; at 300 ppm 0.6 to 23 codes of drift
RELOCK_PHASES  = (0.0, 0.2, 0.4, 0.6, 0.8)
JTOL_FREQUENCY = 1e6
JTOL_BITS      = 40_000                  # 20 periods of the jitter
NOISE          = 2e-3                    # V rms at the slicer input, assumed
JITTER         = 2e-12                   # s rms at the sampling instant, assumed
JTOL_REQUIRED  = 0.3                     # UIpp, the specification's stretch row
RETURN_BAND    = (100e6, 2e9)


def line(name, value, digits=6):
    if value is None or not math.isfinite(float(value)):
        raise MeasurementError(f"figure {name} could not be formed ({value!r})")
    print(f"{name} = {float(value):.{digits}g}", flush=True)


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def block_figures(parameters):
    frequency, impedance = parameters.frequency, parameters.input_impedance
    at_1g = int(np.argmin(np.abs(frequency - 1e9)))
    band = (frequency >= RETURN_BAND[0]) & (frequency <= RETURN_BAND[1])
    gain = 20 * np.log10(np.abs(parameters.ctle_transfer))
    return {
        "input_rdiff_ohm": float(impedance[0].real),
        "input_cap_ff": float(np.imag(2 / impedance[at_1g]) / (2 * np.pi * frequency[at_1g]) * 1e15),
        "input_return_loss_db": float(pulse.return_loss_db(impedance[band]).min()),
        "ctle_dc_gain_db": float(gain[0]),
        "ctle_gain_1ghz_db": float(np.interp(1e9, parameters.ctle_frequency, gain)),
        "ctle_peak_ghz": float(parameters.ctle_frequency[int(np.argmax(gain))] / 1e9),
        "ctle_large_signal_delay_ps": parameters.ctle_delay * 1e12,
        "ctle_large_signal_gain": parameters.ctle_gain,
        **{f"aperture_{slicer}_ps": value * 1e12 for slicer, value in parameters.aperture.items()},
    }


def compression_figures(parameters, bits, time):
    curve = parameters.curve()
    linear = eye.linear_waveform(parameters.pulse_time(), parameters.pulse, bits, time, eye.settled_level(parameters))
    peak = float(np.max(np.abs(linear)))
    compressed = float(np.abs(ctle.compress(curve, np.array([peak])))[0])
    return {"ctle_linear_peak_mv": peak * 1e3, "ctle_compressed_peak_mv": compressed * 1e3,
            "ctle_compression_db": 20 * np.log10(peak / compressed)}


# ------------------------------------------------------------------------------
# Lock, eyes and budgets
# ------------------------------------------------------------------------------

def lock_point(parameters):
    model, first = loop.lock_run(parameters)
    records = model.records[first:]
    applied = [record.applied_i for record in records]
    code = int(round(measure.circular_median(applied, interpolator.CODES))) % interpolator.CODES
    _, width = loop.circular_span([record.code_i for record in records])
    return code, width, len(records)


def data_phases(parameters, code, pd):
    """Each data slicer's sampling phase against the pulse peak, nearest the eye centre."""
    return {slicer: float(eye.phase_of(parameters.sampling_phase(slicer, code), pd)) for slicer in ("d0", "d1")}


def prbs_eye(parameters, code, pd, bits, time, values):
    """The lane's own eye method on the model's waveform at the lock point's data instants."""
    start, stop = decks.SETTLE_BITS * UI, time[-1] - 2 * UI
    heights, widths = [], []
    for slicer in ("d0", "d1"):
        phase = parameters.sampling_phase(slicer, code)
        grid = phase + 2 * UI * np.arange(np.ceil((start - phase) / (2 * UI)), np.floor((stop - phase) / (2 * UI)) + 1)
        slots = np.floor((grid - pd.peak - pd.centre) / UI + 0.5).astype(int)
        height, width = measure.inner_eye(time, values, grid, bits[slots])
        heights.append(height)
        widths.append(width)
    return min(heights), min(widths)


def budgets(parameters, code, dither_codes):
    pd = eye.peak_distortion_eye(parameters.pulse_time(), parameters.pulse, parameters.curve())
    phases = data_phases(parameters, code, pd)
    height = min(pd.height_at(phase) for phase in phases.values())

    # Reflections: the measured input against an ideal 100 ohm, both untrimmed on one grid
    channel = pulse.committed_channel()
    freq = pulse.grid()
    measured = pulse.time_response(pulse.slicer_transfer(freq, parameters, channel))
    ideal = pulse.ideal_input_pulse(parameters, channel)
    # Both pulses here are before the CTLE's large-signal delay, which the
    # eye's pulse carries, so the instants are taken back by it.
    reflections = max(eye.reflection_sum(measured, ideal, pd.peak + phase - parameters.ctle_delay)
                      for phase in phases.values())

    dither = dither_codes * CODE_STEP
    margins = [min(phase - pd.opening[0], pd.opening[1] - phase) - dither / 2 for phase in phases.values()]
    offsets = [(phase - pd.centre) / UI for phase in phases.values()]
    return pd, {
        "eye_height_pd_mv": height * 1e3,
        "eye_width_pd_ui": pd.width / UI,
        "reflections_mv": reflections * 1e3,
        "slicer_offset_assumed_mv": eye.OFFSET_ASSUMED * 1e3,
        "vertical_margin_mv": (height - 2 * eye.OFFSET_ASSUMED) * 1e3,
        "dither_ui": dither / UI,
        "skew_ui": eye.skew(parameters, code, interpolator.q_code(code)) / UI,
        "lock_offset_ui": max(offsets, key=abs),
        "timing_margin_ui": min(margins) / UI,
    }


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def tracking_figures(parameters):
    runs = {ppm: loop.tracking_run(parameters, ppm, TRACK_BITS) for ppm in (+PPM, -PPM)}
    return runs, {
        "tracking_errors": sum(run.errors for run in runs.values()),
        "tracking_bits": sum(run.bits for run in runs.values()),
        "tracking_slips": sum(run.slips for run in runs.values()),
        "tracking_codes_fast": runs[+PPM].codes_moved, "tracking_codes_slow": runs[-PPM].codes_moved,
        "tracking_dither_codes": max(run.band[1] - run.band[0] for run in runs.values())}


def relock_figures(parameters, runs):
    settings = [(ppm, idle, phase) for ppm in (+PPM, -PPM) for idle in RELOCK_IDLE for phase in RELOCK_PHASES]
    cases = [loop.relock_case(parameters, ppm, idle, phase, (runs[ppm].centre, runs[ppm].band))
             for ppm, idle, phase in settings]
    worst = max(range(len(cases)), key=lambda k: cases[k].word_clocks)
    ppm, idle, phase = settings[worst]
    print(f"note: worst relock case at {ppm:+d} ppm after {idle} word clocks of idle, far end at {phase} UI, "
          f"last data error {cases[worst].error_word_clocks} and lock band {cases[worst].settle_word_clocks} "
          f"word clocks from the wake request, {cases[worst].hops} anti-lock hops")
    return {"relock_word_clocks": cases[worst].word_clocks,
            "errors_after_relock": sum(case.errors_after for case in cases),
            "relock_settle_word_clocks": max(case.settle_word_clocks for case in cases),
            "relock_error_word_clocks": max(case.error_word_clocks for case in cases),
            "relock_cases": len(cases),
            "relock_hop_cases": sum(1 for case in cases if case.hops)}


def error_rate(parameters, amplitude, ppm):
    """log10 of the estimated error rate over JTOL_BITS at a sinusoidal jitter, and the errors seen."""
    front = loop.FrontEnd(ppm=ppm, sj_amplitude_ui=amplitude, sj_frequency_hz=JTOL_FREQUENCY,
                          parameters=parameters)
    front.record_slopes = True
    model = loop.Loop(front)
    loop.bring_up(model, 400)
    first = len(model.records)
    model.run(JTOL_BITS // loop.WORD_BITS)
    return loop.error_rate_estimate(front, first, NOISE, JITTER), model.errors(first) + front.slips(first)


def jitter_figures(parameters):
    tolerated, ppm = min((loop.jitter_tolerance(parameters, JTOL_FREQUENCY, JTOL_BITS, ppm), ppm)
                         for ppm in (+PPM, -PPM))
    log_rate, _ = error_rate(parameters, tolerated, ppm)
    log_required, errors = error_rate(parameters, JTOL_REQUIRED, ppm)
    return {"jtol_uipp": tolerated, "jtol_bits": JTOL_BITS, "jtol_ppm": ppm,
            "jtol_ber_estimate": 10.0 ** max(log_rate, -300), "jtol_ber_log10": log_rate,
            "jtol_required_uipp": JTOL_REQUIRED, "jtol_required_errors": errors,
            "jtol_required_ber_log10": log_required,
            "assumed_noise_mv_rms": NOISE * 1e3, "assumed_jitter_ps_rms": JITTER * 1e12}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bonedge.model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parameters", help="use the parameters of an earlier run instead of simulating")
    arguments = parser.parse_args(argv)

    try:
        if arguments.parameters:
            parameters = Parameters.load(arguments.parameters)
            print(f"note: parameters read from {arguments.parameters} ({parameters.source}), no block simulated")
        else:
            setup = model_setup(arguments.corner)
            print(f"note: model at {setup.corner}, parameters from block simulations of this run on transistors")
            print(f"note: levels from extracted layout: {', '.join(sorted(setup.drawn())) or 'none'}")
            started = resource.getrusage(resource.RUSAGE_CHILDREN)
            result = calibration.calibrate(setup)
            trim = result.code
            print("note: trim code from term_cal in d_cosim against the replica and comparator on transistors")
            line("trim_code", trim)
            line("cal_fail", int(result.fail))
            line("cal_timed_out", int(result.timed_out))
            line("trim_rdiff_ohm", max(result.rdiff_ohm, key=lambda value: abs(value - 100.0)))
            parameters, block_cpu = block_parameters(setup, trim)
            for deck, cpu in block_cpu.items():
                line(f"block_cpu_{deck}_s", cpu, 4)
            finished = resource.getrusage(resource.RUSAGE_CHILDREN)
            line("block_cpu_s", finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime, 4)
            saved = setup.folder / "parameters.json"
            parameters.save(saved)
            print(f"note: parameters written to {saved}")
            print(f"note: interpolator phases simulated at {len(parameters.phase_codes)} codes "
                  f"({parameters.phase_codes[0]} to {parameters.phase_codes[-1]} in steps of "
                  f"{parameters.phase_codes[1] - parameters.phase_codes[0]}), a periodic cubic spline between them")
            print(f"note: apertures from a sweep at code {APERTURE_CODE}; slicer offsets taken as zero in the loop")

        for name, value in block_figures(parameters).items():
            line(name, value)

        bits = prbs.prbs7(decks.LANE_BITS)
        grid = np.arange(0.0, decks.LANE_BITS * UI, 5e-12)
        for name, value in compression_figures(parameters, bits, grid).items():
            line(name, value)

        clock = process_time()
        code, dither_codes, words = lock_point(parameters)
        print(f"note: lock point from the loop model at 0 ppm, median applied code over {words} words after lock")
        line("lock_code_i", code)
        line("lock_code_q", interpolator.q_code(code))
        line("dither_codes", dither_codes)

        pd, budget = budgets(parameters, code, dither_codes)
        values = eye.waveform(parameters, bits, grid)
        height, width = prbs_eye(parameters, code, pd, bits, grid, values)
        print(f"note: peak-distortion eye on the pulse with compression; PRBS7 eye over {decks.LANE_BITS - decks.SETTLE_BITS} "
              "bits at the lock point's data instants, as the lane reads its own")
        print(f"note: slicer offset assumed at {eye.OFFSET_ASSUMED * 1e3:.0f} mV, the specification's worst of 32 samples")
        for name, value in budget.items():
            line(name, value)
        line("eye_height_prbs7_mv", height * 1e3)
        line("eye_width_prbs7_ui", width / UI)

        print(f"note: tracking over {TRACK_BITS} PRBS31 bits each way at {PPM} ppm after lock")
        runs, figures = tracking_figures(parameters)
        for name, value in figures.items():
            line(name, value)
        print(f"note: relock counted from the wake request, idle {', '.join(map(str, RELOCK_IDLE))} word clocks, "
              f"far-end phases {', '.join(map(str, RELOCK_PHASES))} UI, {PPM} ppm either way")
        for name, value in relock_figures(parameters, runs).items():
            line(name, value)
        print(f"note: jitter tolerance at {JTOL_FREQUENCY / 1e6:g} MHz over {JTOL_BITS} PRBS31 bits a step, "
              f"worse of {PPM} ppm either way")
        print(f"note: error rates estimated from each data sample's margin at the tolerated jitter and at "
              f"{JTOL_REQUIRED} UIpp, with {NOISE * 1e3:g} mV rms noise and {JITTER * 1e12:g} ps rms random "
              "jitter assumed; jtol_ber_estimate is printed no lower than 1e-300")
        for name, value in jitter_figures(parameters).items():
            line(name, value)
        line("loop_cpu_s", process_time() - clock, 4)
    except (decks.DeckError, MeasurementError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
