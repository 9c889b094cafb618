# ------------------------------------------------------------------------------
# modelcheck.py   array model at the measured node capacitances
# ------------------------------------------------------------------------------
"""The array model with the node loads that a small-signal run of the core gives.

The model's own matrix holds the cap_cmim instances read from the netlist. What
the measured matrix holds beyond them on each floating node is that node's
parasitic. The coupling between the two top plates (comparator input pair) sees
opposite swings on its two ends, so it counts twice on each top plate.
"""
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
from colsplit import analysis  # noqa: E402
from colsplit.array import HALVES, MID_CODE, Parasitics  # noqa: E402
from colsplit.dac import Dac  # noqa: E402
from colsplit.netlist import read_array  # noqa: E402
import nodecap  # noqa: E402
from harness import CORE, VCM  # noqa: E402

HALF_INDEX = {"P": slice(0, 3), "N": slice(3, 6)}
HM_BANK, X1 = 0, 1


def off_fraction(networks, matrices):
    """Share of an off H-M cell left on X1, from the banks all off and all on."""
    shares = []
    for half in HALVES:
        rows = HALF_INDEX[half]
        span = matrices[31][rows, rows][X1, X1] - matrices[0][rows, rows][X1, X1]
        bank = networks[half].banks[HM_BANK, :, X1].sum()
        shares.append(1 - span / bank)
    return float(np.clip(np.mean(shares), 0.0, 1.0))


def parasitics_from(array, matrices):
    networks = array.networks()
    f_off = off_fraction(networks, matrices)
    measured = matrices[MID_CODE]
    coupling = -0.5 * (measured[0, 3] + measured[3, 0])
    loads = {}
    for half in HALVES:
        own = np.diag(networks[half].node_matrix((MID_CODE, MID_CODE), 0.0, f_off))
        extra = np.diag(measured[HALF_INDEX[half], HALF_INDEX[half]]) - own
        extra[0] += coupling
        if np.any(extra < -1e-16):
            raise RuntimeError(f"half {half}: measured node capacitance below the array's own: {extra}")
        loads[half] = tuple(float(value) for value in np.maximum(extra, 0.0))
    return Parasitics(loads["P"], loads["N"], f_off, "small-signal run of sar_core")


@dataclass
class Prediction:
    optimum_hm: int
    optimum_ml: int
    step_hm_trimmed: float
    step_ml_trimmed: float
    step_hm_mid: float
    step_ml_mid: float
    codes: list
    reach: float


class Comparison:
    def __init__(self, netlist, matrices, cap, island=None):
        self.array = read_array(netlist, cap)
        self.parasitics = parasitics_from(self.array, matrices)
        self.analysis = analysis.analyse(self.array, self.parasitics)
        self.island = island

    def charge_shift(self, hm, ml, held):
        """Shift of TOP_P - TOP_N at the end of a conversion from the nodes' non-linear charge."""
        if self.island is None:
            return np.zeros_like(np.asarray(held, dtype=float))
        grid, charge = self.island
        if np.any(np.abs(held) > grid[-1]) or np.any(np.abs(held) > -grid[0]):
            raise ValueError("a held level lies outside the measured grid")
        networks = self.array.networks()
        shift = 0.0
        for half, sign in (("P", 1.0), ("N", -1.0)):
            response = networks[half].top_response((hm, ml), self.parasitics.of(half), self.parasitics.f_off)
            rows = range(HALF_INDEX[half].start, HALF_INDEX[half].stop)
            excess = np.stack([np.interp(held, grid, charge[:, row]) for row in rows], axis=-1)
            shift = shift + sign * excess @ response
        return shift

    def steps(self, hm, ml):
        wp, wn = analysis.half_weights(self.array.networks(), self.parasitics, hm, ml)
        return (float(analysis.boundary_step(wp, wn, "hm")), float(analysis.boundary_step(wp, wn, "ml")),
                Dac(wp, wn))

    def predict(self, hm, ml, sampled):
        step_hm, step_ml, dac = self.steps(hm, ml)
        mid_hm, mid_ml, _ = self.steps(MID_CODE, MID_CODE)
        held = np.asarray(sampled, dtype=float)
        codes = [int(code) for code in dac.convert(held + self.charge_shift(hm, ml, held))]
        return Prediction(self.analysis.opt_hm, self.analysis.opt_ml, step_hm, step_ml,
                          mid_hm, mid_ml, codes, float(dac.reach))


def measured(folder, header, netlist, vdd, cap):
    """Comparison at the node loads of small-signal runs of the core, with the nodes' non-linear charge.

    The held sample sits at VCM times the share of the input that TOP keeps,
    so the non-linear charge is taken about that level.
    """
    matrices = nodecap.measure(folder, header, netlist, str(CORE), vdd)
    comparison = Comparison(netlist, matrices, cap)
    levels = nodecap.measure_levels(folder, header, netlist, str(CORE), vdd,
                                    common=VCM * comparison.analysis.scale)
    comparison.island = nodecap.island_charge(levels)
    return comparison
