# ------------------------------------------------------------------------------
# mismatch.py   fixed-seed mismatch draws of the calibrated array
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from .analysis import boundary_error, boundary_step, grid_weights, optimum_codes
from .array import Parasitics, nominal_array
from .calibration import Comparator, calibrate, draw_offsets
from .dac import Dac

CHUNK = 100


@dataclass
class MismatchResult:
    opt_hm: np.ndarray           # (draws,)
    opt_ml: np.ndarray
    cal_hm: np.ndarray           # (draws, power-ups)
    cal_ml: np.ndarray
    dnl_optimum: np.ndarray      # largest |DNL| per draw, trims at the optimum
    dnl_calibrated: np.ndarray   # same, trims from the first emulated power-up
    lsb: np.ndarray              # V at the comparator, per draw at the optimum
    residual_hm: np.ndarray      # (draws, power-ups) step error at the emulated codes, LSB
    residual_ml: np.ndarray
    offsets: np.ndarray          # (draws, power-ups) residual comparator offset, LSB
    trial_levels: np.ndarray     # (draws, 1024) search levels at the first power-up's codes, V

    @staticmethod
    def p99(values):
        return float(np.percentile(values, 99))

    def code_errors(self):
        return self.cal_hm - self.opt_hm[:, None], self.cal_ml - self.opt_ml[:, None]

    def share_off_by_more_than(self, codes=1):
        """Share of power-ups with either trim more than codes away from its optimum."""
        hm, ml = self.code_errors()
        return float(np.mean((np.abs(hm) > codes) | (np.abs(ml) > codes)))


def largest_dnl(wp, wn, vref):
    return np.abs(Dac(wp, wn, vref).dnl()).max(-1)


def mismatch_study(array, parasitics, draws=500, seed=1, vref=1.0, comparator=Comparator(),
                   offset_sigma=0.0, offset_kind="gauss", powerups=1):
    """Mismatch draws trimmed at their optimum codes and by the emulated start-up search.

    Offsets and comparator noise are in LSB at the comparator. Each draw gets
    powerups emulated start-ups with their own offset and noise.
    """
    values = array.draw(draws, seed)
    rng = np.random.default_rng([seed, 1])
    parts = []
    for start in range(0, draws, CHUNK):
        wp, wn = grid_weights(array, parasitics, values[start:start + CHUNK])
        step_ml, step_hm = boundary_step(wp, wn, "ml"), boundary_step(wp, wn, "hm")
        opt_hm, opt_ml = optimum_codes(step_ml, step_hm)

        count = len(opt_hm)
        offsets = draw_offsets(rng, (count, powerups), offset_sigma, offset_kind)
        error_ml = boundary_error(wp, wn, "ml")[:, None]
        error_hm = boundary_error(wp, wn, "hm")[:, None]
        cal_hm, cal_ml = calibrate(error_ml, error_hm, offsets, comparator, rng)

        rows = np.arange(count)
        at_optimum = (wp[rows, opt_hm, opt_ml], wn[rows, opt_hm, opt_ml])
        at_cal = (wp[rows, cal_hm[:, 0], cal_ml[:, 0]], wn[rows, cal_hm[:, 0], cal_ml[:, 0]])
        lsb = np.abs(Dac(*at_optimum, vref).lsb)
        calibrated = Dac(*at_cal, vref)
        residual_hm = step_hm[rows[:, None], cal_hm, cal_ml]
        residual_ml = step_ml[rows[:, None], cal_hm, cal_ml]
        parts.append((opt_hm, opt_ml, cal_hm, cal_ml, largest_dnl(*at_optimum, vref),
                      np.abs(calibrated.dnl()).max(-1), lsb, residual_hm, residual_ml,
                      offsets, calibrated.trial_levels))
    return MismatchResult(*(np.concatenate(column) for column in zip(*parts)))


def unit_size_sweep(sides, draws=500, seed=1, vref=1.0):
    """99th percentile of the largest DNL at the optimum trims for each unit side (um)."""
    result = {}
    for side in sides:
        array = nominal_array(side)
        study = mismatch_study(array, Parasitics.estimate(array.unit()), draws, seed, vref)
        result[side] = MismatchResult.p99(study.dnl_optimum)
    return result


def code_error_table(errors, span=3):
    """Share of power-ups at each code error from -span to +span, the rest pooled at the ends."""
    errors = np.clip(np.asarray(errors).ravel(), -span, span)
    return {error: float(np.mean(errors == error)) for error in range(-span, span + 1)}
