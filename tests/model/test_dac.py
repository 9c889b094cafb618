# ------------------------------------------------------------------------------
# test_dac.py   differential levels, SAR conversion and linearity
# ------------------------------------------------------------------------------
import numpy as np
import pytest
from conftest import ideal_weights

from colsplit import Dac, step_error

LSB = 2 / 1024


def ideal_dac(vref=1.0):
    w = ideal_weights()
    return Dac(w, w, vref)


def centres():
    return (2 * np.arange(1024) - 1022) / 1024


# ==============================================================================
# Conversion
# ==============================================================================

def test_ideal_levels():
    dac = ideal_dac()
    assert np.allclose(dac.levels, (1023 - 2 * np.arange(1024)) / 1024)
    assert dac.lsb == pytest.approx(-LSB)
    assert dac.reach == pytest.approx(1023 / 1024)


def test_convert_code_centres():
    codes = ideal_dac().convert(centres())
    assert np.array_equal(codes, np.arange(1024))


def test_convert_sign_and_vref():
    dac = ideal_dac(vref=0.5)
    assert dac.convert(0.2) > 511
    assert dac.convert(-0.2) < 512
    assert dac.convert(0.5 * centres()[700]) == 700


def test_convert_offset_shifts_up():
    codes = ideal_dac().convert(centres()[:-1], offset=LSB)
    assert np.array_equal(codes, np.arange(1, 1024))


def test_convert_noise_seeded():
    dac = ideal_dac()
    first = dac.convert(centres(), noise=0.01 * LSB, rng=np.random.default_rng(5))
    again = dac.convert(centres(), noise=0.01 * LSB, rng=np.random.default_rng(5))
    assert np.array_equal(first, np.arange(1024)) and np.array_equal(first, again)
    wide = dac.convert(centres(), noise=2 * LSB, rng=np.random.default_rng(5))
    assert np.any(wide != np.arange(1024))
    with pytest.raises(ValueError):
        dac.convert(0.0, noise=LSB)


# ==============================================================================
# Linearity
# ==============================================================================

def heavy_h0(extra):
    w = ideal_weights()
    wn = w.copy()
    wn[5] += extra
    return Dac(w, wn)


def test_ideal_dnl_inl_zero():
    dac = ideal_dac()
    assert np.abs(dac.dnl()).max() < 1e-9
    assert np.abs(dac.inl()).max() < 1e-9


def test_heavy_h0_widens_code_15():
    dac = heavy_h0(LSB / 2)
    dnl = dac.dnl()
    assert dnl[15 - 1] == pytest.approx(0.5, abs=0.01)
    assert np.argmax(dnl) == 15 - 1
    assert dac.step_error(15, 16) == pytest.approx(0.5, abs=0.01)
    assert step_error(dac.wp, dac.wn, 15, 16) == pytest.approx(dac.step_error(15, 16), abs=1e-12)


def test_missing_codes_match_conversion():
    dac = heavy_h0(-3 * LSB)
    dnl = dac.dnl()
    assert dnl.min() == pytest.approx(-1)
    sweep = np.linspace(-1, 1, 400001)
    codes = dac.convert(sweep)
    assert np.all(np.diff(codes) >= 0)
    missing = set(range(1, 1023)) - set(codes.tolist())
    assert len(missing) >= 2
    assert missing == set(int(k) + 1 for k in np.flatnonzero(dnl < -0.999))
    counts = np.bincount(codes, minlength=1024)[1:1023]
    widths = (dnl + 1) * (dac.transitions()[-1] - dac.transitions()[0]) / 1022
    assert np.allclose(counts * (sweep[1] - sweep[0]), widths, atol=2 * (sweep[1] - sweep[0]))


def test_weights_need_ten_or_eleven():
    with pytest.raises(ValueError):
        Dac(np.ones(9), np.ones(9))


# ==============================================================================
# First trial on the held sample
# ==============================================================================

def test_first_trial_uses_n_l0_only():
    w = ideal_weights()
    wn = w.copy()
    wn[9] *= 3
    dac = Dac(w, wn)
    # the held level of code 512 still comes from P = ~c, N = c
    assert dac.levels[512] == pytest.approx(-1 / 1024)
    assert dac.trial_levels[512] == pytest.approx(-3 / 1024)
    assert np.array_equal(np.delete(dac.trial_levels, 512), np.delete(dac.levels, 512))
    # a sample between one and three units decides the MSB low now
    assert dac.convert(2 / 1024) == 511


def test_p_msb_error_moves_to_code_512():
    w = ideal_weights()
    wp = w.copy()
    wp[0] += 0.5 * LSB
    dnl = Dac(wp, w).dnl()
    assert dnl[512 - 1] == pytest.approx(0.5, abs=0.01)
    assert abs(dnl[511 - 1]) < 0.01
