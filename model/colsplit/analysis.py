# ------------------------------------------------------------------------------
# analysis.py   boundary errors, trim banks and optimum codes
# ------------------------------------------------------------------------------
from dataclasses import dataclass, replace

import numpy as np

from .array import BITS, CODES, HALVES, MID_CODE
from .dac import Dac, FULL_CODE, conversion_weights, step_error

# one instance of each boundary near mid-scale, as the converter bench holds them
BOUNDARY_STEPS = {"ml": (515, 516), "hm": (527, 528)}
UPPER_BIT = {"ml": "M0", "hm": "H0"}
LOWER_BITS = {"ml": ("L1", "L0", "CAL"), "hm": ("M1", "M0", "L1", "L0", "CAL")}
SCALING_BITS = ("H2", "H1")   # bottom plates that follow the input while sampling
FULL_SCALE = 1.0              # V, differential peak at the pins
BOLTZMANN = 1.380649e-23      # J/K


# ==============================================================================
# Weights
# ==============================================================================

def half_weights(networks, parasitics, hm, ml):
    """Weights of both halves, each (..., 11), with both halves on the same trim codes."""
    return tuple(networks[half].weights((hm, ml), parasitics.of(half), parasitics.f_off)
                 for half in HALVES)


def dac(array, parasitics, hm, ml, vref=1.0, values=None):
    wp, wn = half_weights(array.networks(values), parasitics, hm, ml)
    return Dac(wp, wn, vref)


def grid_weights(array, parasitics, values=None):
    """Weights over every pair of trim codes, (..., hm, ml, 11) for each half."""
    networks = {half: net.expand(2) for half, net in array.networks(values).items()}
    codes = np.arange(CODES)
    return half_weights(networks, parasitics, codes[:, None], codes[None, :])


# ==============================================================================
# Boundary errors
# ==============================================================================

def boundary_error(wp, wn, boundary):
    """Error the calibration senses, w(upper unit) minus all below it with the cal unit, in LSB."""
    both = np.asarray(wp) + np.asarray(wn)
    lsb = conversion_weights(both).sum(-1) / FULL_CODE
    upper = both[..., BITS.index(UPPER_BIT[boundary])]
    lower = sum(both[..., BITS.index(bit)] for bit in LOWER_BITS[boundary])
    return (upper - lower) / lsb


def boundary_step(wp, wn, boundary):
    """Step error at the boundary code, as the converter bench measures it."""
    start, stop = BOUNDARY_STEPS[boundary]
    return step_error(wp, wn, start, stop)


def optimum_codes(step_ml, step_hm, hm_start=MID_CODE):
    """M-L code with the H-M bank at its start code, then the H-M code at that M-L code.

    Both grids are (..., hm, ml); the codes minimise the magnitude of the step error.
    """
    ml = np.argmin(np.abs(step_ml[..., hm_start, :]), axis=-1)
    column = np.take_along_axis(step_hm, ml[..., None, None], axis=-1)[..., 0]
    hm = np.argmin(np.abs(column), axis=-1)
    return hm, ml


# ==============================================================================
# Input scaling
# ==============================================================================

def input_scale(wp, wn):
    """Share of the input that TOP keeps, 1 - Cs/C_T, averaged over the halves.

    A TOP bit's weight is its capacitance over the whole TOP capacitance, so
    Cs/C_T is the sum of the scaling bits' weights.
    """
    index = [BITS.index(bit) for bit in SCALING_BITS]
    both = np.asarray(wp)[..., index].sum(-1) + np.asarray(wn)[..., index].sum(-1)
    return 1 - both / 2


def scaling_margin_cu(reach, scale, wp, wn, vref=1.0, full_scale=FULL_SCALE):
    """Reach left above the scaled full scale, in units of Cu on TOP."""
    unit = (np.asarray(wp)[..., BITS.index("H0")] + np.asarray(wn)[..., BITS.index("H0")]) / 2
    return (reach - full_scale * scale / vref) / unit


def input_span(lsb, scale):
    """Differential input span of 1024 codes at the pins, V."""
    return 1024 * abs(lsb) / scale


# ==============================================================================
# Whole array
# ==============================================================================

@dataclass
class Analysis:
    step_ml: np.ndarray          # (hm, ml) step error at 3->4, LSB
    step_hm: np.ndarray          # (hm, ml) step error at 15->16, LSB
    error_ml: np.ndarray         # (hm, ml) sensed error with the cal unit, LSB
    error_hm: np.ndarray
    opt_hm: int
    opt_ml: int
    step_ml_trimmed: float
    step_hm_trimmed: float
    step_ml_mid: float
    step_hm_mid: float
    bank_step_ml_max: float
    bank_step_hm_max: float
    bank_reach_ml: tuple         # sensed error at codes 0 and 31
    bank_reach_hm: tuple
    reach: float                 # over VREF at the optimum codes
    lsb: float                   # V at the comparator, at the optimum codes
    scale: float                 # share of the input that TOP keeps
    span: float                  # V, differential input span of 1024 codes at the pins
    margin_cu: float             # reach above the scaled full scale, Cu


def analyse(array, parasitics, vref=1.0):
    """Boundary errors, bank steps and optimum codes of one array at its node parasitics."""
    wp, wn = grid_weights(array, parasitics)
    step_ml = boundary_step(wp, wn, "ml")
    step_hm = boundary_step(wp, wn, "hm")
    hm, ml = (int(code) for code in optimum_codes(step_ml, step_hm))

    error_ml = boundary_error(wp, wn, "ml")
    error_hm = boundary_error(wp, wn, "hm")
    ml_sweep = error_ml[MID_CODE, :]
    hm_sweep = error_hm[:, ml]
    trimmed = Dac(wp[hm, ml], wn[hm, ml], vref)
    scale = float(input_scale(wp[hm, ml], wn[hm, ml]))
    return Analysis(
        step_ml=step_ml, step_hm=step_hm,
        error_ml=error_ml, error_hm=error_hm,
        opt_hm=hm, opt_ml=ml,
        step_ml_trimmed=float(step_ml[hm, ml]), step_hm_trimmed=float(step_hm[hm, ml]),
        step_ml_mid=float(step_ml[MID_CODE, MID_CODE]), step_hm_mid=float(step_hm[MID_CODE, MID_CODE]),
        bank_step_ml_max=float(np.abs(np.diff(ml_sweep)).max()),
        bank_step_hm_max=float(np.abs(np.diff(hm_sweep)).max()),
        bank_reach_ml=(float(ml_sweep[0]), float(ml_sweep[-1])),
        bank_reach_hm=(float(hm_sweep[0]), float(hm_sweep[-1])),
        reach=float(trimmed.reach),
        lsb=float(abs(trimmed.lsb)),
        scale=scale,
        span=float(input_span(trimmed.lsb, scale)),
        margin_cu=float(scaling_margin_cu(trimmed.reach, scale, wp[hm, ml], wn[hm, ml], vref)),
    )


def top_capacitance(array, parasitics, hm=MID_CODE, ml=MID_CODE):
    """Whole capacitance on TOP (F), averaged over the halves."""
    networks = array.networks()
    return float(np.mean([1 / networks[half].top_response((hm, ml), parasitics.of(half), parasitics.f_off)[0]
                          for half in HALVES]))


def tie_noise(capacitance, temperature_c):
    """Differential rms of the kT/C noise that opening ties leave on both top plates, V."""
    return float(np.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance))


def reach_against_load(array, parasitics, top_loads, hm=MID_CODE, ml=MID_CODE):
    """DAC reach over VREF for each extra capacitance on both TOP nodes."""
    result = []
    for load in np.atleast_1d(top_loads):
        loaded = replace(parasitics, p=(load,) + tuple(parasitics.p[1:]),
                         n=(load,) + tuple(parasitics.n[1:]))
        result.append(float(dac(array, loaded, hm, ml).reach))
    return np.array(result)


def clip_margin_db(reach, vref=1.0, full_scale=FULL_SCALE, level_db=-1.0, scale=1.0):
    """Headroom of a sine at level_db of the full scale at the pins (peak, differential) to the reach.

    TOP keeps scale of the input, so the sine's peak there is scale times its peak at the pins.
    """
    peak = full_scale * scale * 10 ** (level_db / 20)
    return 20 * np.log10(reach * vref / peak)
