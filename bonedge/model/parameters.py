# ------------------------------------------------------------------------------
# parameters.py  Model parameters of one corner, JSON round trip
# ------------------------------------------------------------------------------

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bonedge import interpolator
from bonedge.measure import MeasurementError

from . import ctle, pulse

CLOCK_PERIOD = 1e-9
CODE_STEP    = CLOCK_PERIOD / interpolator.CODES
SLICERS      = ("d0", "d1", "e0", "e1")
SLICE_OF     = {"d0": "i", "d1": "i", "e0": "q", "e1": "q"}

# Ideal clock phases of each slicer at code 0 of its own slice
IDEAL_OFFSET = {"d0": 0.0, "d1": CLOCK_PERIOD / 2, "e0": 0.0, "e1": CLOCK_PERIOD / 2}

FORMAT = "bonedge-model-parameters-1"


@dataclass
class Parameters:
    corner: str
    source: str                       # what the numbers come from
    trim: object                      # termination code, or None
    frequency: np.ndarray             # Hz, input impedance grid
    input_impedance: np.ndarray       # ohm, differential at the pads
    core_ratio: np.ndarray            # core over pad voltage
    ctle_frequency: np.ndarray        # Hz
    ctle_transfer: np.ndarray         # slicer input over core, differential
    dc_input: np.ndarray              # V differential at the core
    dc_output: np.ndarray             # V differential at the slicer input
    phase: dict                       # slicer to 64 clock-pin phases, s, by its own slice's code
    phase_codes: list                 # codes of the I slice that were simulated
    aperture: dict                    # slicer to sampling instant after its clock pin, s
    offset: dict                      # slicer to input offset, V
    ctle_delay: float = 0.0           # s, large-signal delay of the CTLE output past the linear model
    ctle_gain: float = 1.0            # large-signal gain of the CTLE output against the compressed model
    pulse_start: float = 0.0          # s, absolute time of the first pulse sample
    pulse_step: float = pulse.STEP
    pulse: np.ndarray = field(default_factory=lambda: np.zeros(0))
    notes: list = field(default_factory=list)

    # --------------------------------------------------------------------------
    # Derived
    # --------------------------------------------------------------------------

    def ctle_gain_low(self):
        return float(abs(self.ctle_transfer[0]))

    def curve(self):
        axis, output = ctle.compression_curve(self.dc_input, self.dc_output, self.ctle_gain_low())
        return axis, output * self.ctle_gain

    def pulse_time(self):
        return self.pulse_start + self.pulse_step * np.arange(self.pulse.size)

    def with_pulse(self, channel=None):
        time, values = pulse.pulse_response(self, channel)
        time = time + self.ctle_delay
        self.pulse_start, self.pulse_step, self.pulse = float(time[0]), float(time[1] - time[0]), values
        return self

    def sampling_phase(self, slicer, code):
        """Sampling instant of a slicer within the clock period, its own slice at the code."""
        return float(self.phase[slicer][code] + self.aperture[slicer])

    # --------------------------------------------------------------------------
    # JSON
    # --------------------------------------------------------------------------

    def to_json(self):
        def complex_list(values):
            return {"real": np.real(values).tolist(), "imag": np.imag(values).tolist()}

        return {
            "format": FORMAT, "corner": self.corner, "source": self.source, "trim": self.trim,
            "frequency": np.asarray(self.frequency).tolist(),
            "input_impedance": complex_list(self.input_impedance),
            "core_ratio": complex_list(self.core_ratio),
            "ctle_frequency": np.asarray(self.ctle_frequency).tolist(),
            "ctle_transfer": complex_list(self.ctle_transfer),
            "dc_input": np.asarray(self.dc_input).tolist(), "dc_output": np.asarray(self.dc_output).tolist(),
            "phase": {slicer: np.asarray(self.phase[slicer]).tolist() for slicer in SLICERS},
            "phase_codes": list(self.phase_codes),
            "aperture": {slicer: float(self.aperture[slicer]) for slicer in SLICERS},
            "offset": {slicer: float(self.offset[slicer]) for slicer in SLICERS},
            "ctle_delay": self.ctle_delay, "ctle_gain": self.ctle_gain,
            "pulse_start": self.pulse_start, "pulse_step": self.pulse_step,
            "pulse": np.asarray(self.pulse).tolist(), "notes": list(self.notes),
        }

    @classmethod
    def from_json(cls, data):
        if not isinstance(data, dict) or data.get("format") != FORMAT:
            raise MeasurementError(f"not a model parameter file of format {FORMAT}")
        try:
            def complex_array(entry):
                return np.asarray(entry["real"], dtype=float) + 1j * np.asarray(entry["imag"], dtype=float)

            parameters = cls(
                corner=data["corner"], source=data["source"], trim=data["trim"],
                frequency=np.asarray(data["frequency"], dtype=float),
                input_impedance=complex_array(data["input_impedance"]),
                core_ratio=complex_array(data["core_ratio"]),
                ctle_frequency=np.asarray(data["ctle_frequency"], dtype=float),
                ctle_transfer=complex_array(data["ctle_transfer"]),
                dc_input=np.asarray(data["dc_input"], dtype=float),
                dc_output=np.asarray(data["dc_output"], dtype=float),
                phase={slicer: np.asarray(data["phase"][slicer], dtype=float) for slicer in SLICERS},
                phase_codes=[int(code) for code in data["phase_codes"]],
                aperture={slicer: float(data["aperture"][slicer]) for slicer in SLICERS},
                offset={slicer: float(data["offset"][slicer]) for slicer in SLICERS},
                ctle_delay=float(data.get("ctle_delay", 0.0)), ctle_gain=float(data.get("ctle_gain", 1.0)),
                pulse_start=float(data["pulse_start"]), pulse_step=float(data["pulse_step"]),
                pulse=np.asarray(data["pulse"], dtype=float), notes=list(data.get("notes", [])))
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"model parameter file is incomplete or garbled ({error!r})") from None
        parameters.check()
        return parameters

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_json()))

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except OSError as error:
            raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{path}: not JSON ({error})") from None
        return cls.from_json(data)

    def check(self):
        for slicer in SLICERS:
            if np.shape(self.phase[slicer]) != (interpolator.CODES,):
                raise MeasurementError(f"phase table of {slicer} must hold {interpolator.CODES} codes")
        arrays = [self.frequency, self.input_impedance, self.core_ratio, self.ctle_frequency,
                  self.ctle_transfer, self.dc_input, self.dc_output, self.pulse]
        if any(not np.all(np.isfinite(array)) for array in arrays):
            raise MeasurementError("model parameters hold NaN or infinity")
        if not (abs(self.ctle_delay) < 100e-12 and self.ctle_gain > 0):
            raise MeasurementError(f"CTLE large-signal delay {self.ctle_delay!r} s or gain {self.ctle_gain!r} is not a fit")
        if self.pulse.size < 100 or not self.pulse_step > 0:
            raise MeasurementError("model parameters hold no pulse response")
        if np.shape(self.input_impedance) != np.shape(self.frequency) or np.shape(self.core_ratio) != np.shape(self.frequency):
            raise MeasurementError("input impedance and its frequencies differ in length")
        if np.shape(self.ctle_transfer) != np.shape(self.ctle_frequency):
            raise MeasurementError("CTLE transfer and its frequencies differ in length")
        return self


# ------------------------------------------------------------------------------
# Nominal parameters, built without simulation
# ------------------------------------------------------------------------------

NOMINAL_FREQUENCY = np.logspace(7, np.log10(4e9), 241)
NOMINAL_CTLE      = np.logspace(6, np.log10(20e9), 431)


def ideal_phase_table():
    codes = np.arange(interpolator.CODES)
    return {slicer: np.mod(codes * CODE_STEP + IDEAL_OFFSET[slicer], CLOCK_PERIOD) for slicer in SLICERS}


def nominal(channel=None):
    """Channel netlist, ideal 100 ohm termination, design CTLE with no compression,
    ideal interpolator phases, zero apertures and offsets."""
    gain = ctle.design_transfer(NOMINAL_CTLE)
    dc_input = np.linspace(-1.0, 1.0, 201)
    parameters = Parameters(
        corner="nominal", source="design values, no simulation", trim=None,
        frequency=NOMINAL_FREQUENCY.copy(),
        input_impedance=np.full(NOMINAL_FREQUENCY.shape, 2 * pulse.SOURCE_R, dtype=complex),
        core_ratio=np.ones(NOMINAL_FREQUENCY.shape, dtype=complex),
        ctle_frequency=NOMINAL_CTLE.copy(), ctle_transfer=gain,
        dc_input=dc_input, dc_output=dc_input * abs(gain[0]),
        phase=ideal_phase_table(), phase_codes=list(range(interpolator.CODES)),
        aperture={slicer: 0.0 for slicer in SLICERS}, offset={slicer: 0.0 for slicer in SLICERS},
        notes=["nominal: channel netlist, ideal termination, design CTLE poles and zeros, "
               "no compression, ideal interpolator, zero apertures and offsets"])
    return parameters.with_pulse(channel)
