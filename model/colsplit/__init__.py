# ------------------------------------------------------------------------------
# __init__.py   colsplit array model
# ------------------------------------------------------------------------------
from .analysis import (Analysis, analyse, boundary_error, boundary_step, clip_margin_db,
                       dac, grid_weights, half_weights, input_scale, input_span,
                       optimum_codes, reach_against_load, scaling_margin_cu, tie_noise,
                       top_capacitance)
from .array import (Array, Capacitor, Network, Parasitics, cmim_capacitance,
                    nominal_array)
from .calibration import Comparator, average, calibrate, draw_offsets, search
from .dac import Dac, step_error
from .mismatch import MismatchResult, code_error_table, mismatch_study, unit_size_sweep
from .netlist import NetlistError, cap_constants, cap_corner, read_array

__all__ = [
    "Analysis", "Array", "Capacitor", "Comparator", "Dac", "MismatchResult", "NetlistError",
    "Network", "Parasitics", "analyse", "average", "boundary_error", "boundary_step",
    "calibrate", "cap_constants", "cap_corner", "clip_margin_db", "cmim_capacitance",
    "code_error_table", "dac", "draw_offsets", "grid_weights", "half_weights", "input_scale",
    "input_span",
    "mismatch_study", "nominal_array", "optimum_codes", "reach_against_load", "read_array",
    "scaling_margin_cu", "search", "step_error", "tie_noise", "top_capacitance", "unit_size_sweep",
]
