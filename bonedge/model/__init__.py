# ------------------------------------------------------------------------------
# __init__.py  Lane model: pulse, CTLE, eyes, budgets and loop
# ------------------------------------------------------------------------------

from .blocks import block_parameters, model_setup
from .eye import waveform
from .loop import FrontEnd, Loop
from .parameters import Parameters, nominal

__all__ = ["FrontEnd", "Loop", "Parameters", "block_parameters", "model_setup", "nominal", "waveform"]
