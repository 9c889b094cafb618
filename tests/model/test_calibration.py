# ------------------------------------------------------------------------------
# test_calibration.py   start-up trim search and mismatch draws
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from colsplit import Comparator, Parasitics, average, calibrate, mismatch_study, search
from colsplit.array import nominal_array

QUIET = Comparator(0.0, 0, 1)


def ramp(crossing, slope=0.1):
    """Sensed error rising with the code, crossing zero between codes."""
    return (np.arange(32) - crossing) * slope


def test_average_rounds_half_up():
    assert average(3, 4) == 4
    assert average(3, 3) == 3
    assert average(0, 1) == 1
    assert average(30, 31) == 31
    assert np.array_equal(average(np.array([2, 5]), np.array([3, 5])), [3, 5])


def test_search_lands_below_crossing():
    errors = ramp(10.3)
    assert search(errors, 0.0, QUIET, None) == 10
    assert search(errors, 0.0, QUIET, None, swapped=True) == 10
    assert search(ramp(-1), 0.0, QUIET, None) == 0
    assert search(ramp(40), 0.0, QUIET, None) == 31


def test_offset_cancels_over_two_runs():
    errors = ramp(10.3)
    first = search(errors, 0.25, QUIET, None)
    second = search(errors, 0.25, QUIET, None, swapped=True)
    assert (first, second) == (7, 12)
    assert average(first, second) == 10


def test_calibrate_order():
    hm_grid = np.broadcast_to(ramp(20.2)[:, None], (32, 32))
    ml_grid = np.broadcast_to(ramp(5.4)[None, :], (32, 32))
    hm, ml = calibrate(ml_grid, hm_grid, 0.0, QUIET, None)
    assert (int(hm), int(ml)) == (20, 5)


def test_votes_cut_outliers():
    errors = np.broadcast_to(ramp(15.5), (4000, 32))
    shares = []
    for voted in (0, 2):
        rng = np.random.default_rng(9)
        comparator = Comparator(0.15, voted, 3)
        codes = average(search(errors, 0.0, comparator, rng),
                        search(errors, 0.0, comparator, rng, swapped=True))
        shares.append(np.mean(np.abs(codes - 15) > 1))
    assert shares[1] < 0.7 * shares[0]


def test_sampled_noise_is_shared_by_the_votes():
    # The same rms spread is cut by votes when drawn per decision, not when
    # drawn once per comparison.
    errors = np.broadcast_to(ramp(15.5), (4000, 32))
    shares = {}
    for name, comparator in (("decision", Comparator(0.15, 5, 3)), ("sampled", Comparator(0.0, 5, 3, 0.15))):
        rng = np.random.default_rng(9)
        codes = average(search(errors, 0.0, comparator, rng), search(errors, 0.0, comparator, rng, swapped=True))
        shares[name] = np.mean(np.abs(codes - 15.5) > 2)
    assert shares["sampled"] > 3 * shares["decision"] > 0
    with pytest.raises(ValueError):
        search(ramp(3), 0.0, Comparator(0.0, 2, 3, 0.1), None)


def test_votes_must_be_odd():
    with pytest.raises(ValueError):
        search(ramp(3), 0.0, Comparator(0.0, 2, 2), None)
    with pytest.raises(ValueError):
        search(ramp(3), 0.0, Comparator(0.1, 2, 3), None)


def test_mismatch_study_small():
    designed = nominal_array()
    nodes = Parasitics.estimate(designed.unit())
    study = mismatch_study(designed, nodes, draws=60, seed=2)
    assert study.dnl_optimum.shape == (60,)
    assert 0.15 < study.p99(study.dnl_optimum) < 0.7
    assert np.all(study.dnl_calibrated >= study.dnl_optimum - 0.2)
    hm, ml = study.code_errors()
    assert np.all(np.abs(hm) <= 1) and np.all(np.abs(ml) <= 1)

    small = nominal_array(3.0)
    rough = mismatch_study(small, Parasitics.estimate(small.unit()), draws=60, seed=2)
    ratio = np.median(rough.dnl_optimum) / np.median(study.dnl_optimum)
    assert 1.3 < ratio < 2.3
