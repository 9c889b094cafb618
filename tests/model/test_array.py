# ------------------------------------------------------------------------------
# test_array.py   nodal weights, boundary errors and reach
# ------------------------------------------------------------------------------
import numpy as np
import pytest
from conftest import exact_half

from colsplit import Parasitics, analyse, boundary_error, boundary_step, clip_margin_db
from colsplit.analysis import reach_against_load
from colsplit.array import BITS, MISMATCH, UNIT_SIDE


def weights(x1=0.0, x2=0.0):
    return exact_half(x1, x2).weights()


# ==============================================================================
# Exact binary point
# ==============================================================================

def test_exact_point_is_binary():
    w = weights()
    lsb = w[BITS.index("L0")]
    expected = [512, 256, 128, 64, 32, 16, 8, 4, 2, 1, 1]
    assert np.allclose(w / lsb, expected, rtol=1e-12)
    assert abs(boundary_error(w, w, "ml")) < 1e-9
    assert abs(boundary_error(w, w, "hm")) < 1e-9
    assert abs(boundary_step(w, w, "ml")) < 1e-9


@pytest.mark.parametrize("extra", [0.5, 1.0, 2.0])
def test_added_x1_raises_hm_error(extra):
    w = weights(x1=extra)
    assert boundary_error(w, w, "hm") == pytest.approx(16 * extra / (12 + extra), rel=0.03)
    assert abs(boundary_error(w, w, "ml")) < 0.01


@pytest.mark.parametrize("extra", [0.5, 1.0, 2.0])
def test_added_x2_raises_ml_error(extra):
    w = weights(x2=extra)
    assert boundary_error(w, w, "ml") == pytest.approx(4 * extra / (16 + extra), rel=0.03)


def test_removed_capacitance_lowers_errors():
    w = weights(x1=-1.0, x2=-1.0)
    assert boundary_error(w, w, "hm") < -1
    assert boundary_error(w, w, "ml") < -0.2


# ==============================================================================
# Designed array
# ==============================================================================

def test_reach_at_100ff(designed):
    nodes = Parasitics.estimate(designed.unit())
    assert reach_against_load(designed, nodes, [100e-15])[0] == pytest.approx(0.944, abs=0.002)
    loads = reach_against_load(designed, nodes, [0, 50e-15, 100e-15, 200e-15])
    assert np.all(np.diff(loads) < 0)


def test_clip_margin():
    assert clip_margin_db(0.944) == pytest.approx(20 * np.log10(0.944 / 0.8913), abs=0.01)
    assert clip_margin_db(0.8) < 0


def test_designed_trims(designed):
    result = analyse(designed, Parasitics.estimate(designed.unit()))
    assert abs(result.step_ml_trimmed) < 0.05
    assert abs(result.step_hm_trimmed) < 0.1
    assert result.bank_step_hm_max < 0.2 and result.bank_step_ml_max < 0.2
    assert result.bank_reach_hm[0] < -1.5 and result.bank_reach_hm[1] > 1.2
    assert result.bank_reach_ml[0] < -0.7 and result.bank_reach_ml[1] > 0.5
    assert 1 <= result.opt_hm <= 30 and 1 <= result.opt_ml <= 30
    assert result.lsb == pytest.approx(1.84e-3, rel=0.01)
    # more f_off leaves more of every cell on its node, so a lower code reaches the optimum
    heavier = Parasitics(Parasitics.estimate(designed.unit()).p, Parasitics.estimate(designed.unit()).n, 0.2)
    assert analyse(designed, heavier).opt_ml < result.opt_ml


def test_mismatch_sigma(designed):
    values = designed.draw(4000, seed=3)
    unit = [row for row, cap in enumerate(designed.capacitors) if cap.target == "H0" and cap.half == "P"][0]
    relative = values[:, unit] / designed.values()[unit] - 1
    assert np.std(relative) == pytest.approx(MISMATCH / UNIT_SIDE, rel=0.05)
    assert np.array_equal(values, designed.draw(4000, seed=3))


# ==============================================================================
# Input scaling
# ==============================================================================

def test_input_scale_binary_weights():
    from conftest import ideal_weights
    from colsplit import input_scale, input_span, scaling_margin_cu
    w = ideal_weights()
    # H2 and H1 hold 64 + 32 of 1024
    assert input_scale(w, w) == pytest.approx(1 - 96 / 1024)
    assert scaling_margin_cu(1023 / 1024, 1 - 96 / 1024, w, w) == pytest.approx((1023 - 928) / 16)
    assert input_span(2 / 1024, 1 - 96 / 1024) == pytest.approx(2 / (1 - 96 / 1024))


def test_input_scale_follows_each_half():
    from conftest import ideal_weights
    from colsplit import input_scale
    w = ideal_weights()
    heavy = w.copy()
    heavy[3] += 8 / 1024
    assert input_scale(w, heavy) == pytest.approx(1 - 100 / 1024)
    assert input_scale(heavy, w) == pytest.approx(input_scale(w, heavy))


def test_scaled_full_scale_inside_reach(designed):
    result = analyse(designed, Parasitics.estimate(designed.unit()))
    assert result.scale == pytest.approx(1 - 6 / 67.8, abs=0.002)
    assert 1.0 < result.margin_cu < 3.0
    assert 2.00 < result.span < 2.10


def test_tie_noise_known_answer(designed):
    from colsplit import tie_noise, top_capacitance
    # two plates of 1 pF at 300 K: sqrt(2 kT/C) = 91.0 uV
    assert tie_noise(1e-12, 26.85) == pytest.approx(91.0e-6, rel=0.002)
    assert tie_noise(4e-12, 26.85) == pytest.approx(45.5e-6, rel=0.002)
    capacitance = top_capacitance(designed, Parasitics.estimate(designed.unit()))
    assert capacitance == pytest.approx(67.77 * designed.unit(), rel=0.002)
