# ------------------------------------------------------------------------------
# calibration.py   start-up trim search of the controller
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from .array import BANK_BITS, MID_CODE


@dataclass(frozen=True)
class Comparator:
    """Noise of the calibration's comparisons, rms in LSB at the comparator.

    noise is drawn afresh for every decision. sampled is drawn once per
    comparison and shared by its votes, as the kT/C noise that the calibration
    ties leave on the top plates when they open.
    """
    noise: float = 0.0
    voted_bits: int = 2      # last bits of each search decided by a vote
    votes: int = 3           # comparisons per voted bit, odd
    sampled: float = 0.0


def search(errors, offset, comparator, rng, swapped=False):
    """One 5-bit successive approximation of a trim code, MSB first.

    errors holds the sensed boundary error (LSB) for every code on its last axis.
    Unswapped, a 1 means error + offset > 0 and clears the trial bit. Swapped, the
    halves trade patterns, the comparator sees offset - error and a 1 keeps the bit.
    """
    if comparator.votes < 1 or comparator.votes % 2 == 0:
        raise ValueError("votes must be an odd count")
    if (comparator.noise or comparator.sampled) and rng is None:
        raise ValueError("a seeded numpy Generator is needed for comparator noise")
    offset = np.asarray(offset, dtype=float)
    shape = np.broadcast_shapes(errors.shape[:-1], offset.shape)
    errors = np.broadcast_to(errors, shape + errors.shape[-1:])
    code = np.zeros(shape, dtype=int)
    for bit in range(BANK_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        error = np.take_along_axis(errors, trial[..., None], axis=-1)[..., 0]
        sensed = (-error if swapped else error) + offset
        if comparator.sampled:
            sensed = sensed + comparator.sampled * rng.standard_normal(shape)
        count = comparator.votes if bit < comparator.voted_bits else 1
        ones = np.zeros(shape, dtype=int)
        for _ in range(count):
            noise = comparator.noise * rng.standard_normal(shape) if comparator.noise else 0.0
            ones += (sensed + noise > 0)
        decision = 2 * ones > count
        code = np.where(decision == swapped, trial, code)
    return code


def average(first, second):
    """Mean of the two searches, rounded up at a half."""
    return (np.asarray(first) + np.asarray(second) + 1) >> 1


def calibrate(error_ml, error_hm, offset, comparator, rng, hm_start=MID_CODE):
    """M-L code with the H-M bank at hm_start, then the H-M code at that M-L code.

    error_ml and error_hm are grids (..., hm, ml) of the sensed errors in LSB; offset
    broadcasts against the leading axes. Returns (hm, ml).
    """
    ml_row = error_ml[..., hm_start, :]
    ml = average(search(ml_row, offset, comparator, rng),
                 search(ml_row, offset, comparator, rng, swapped=True))

    columns = np.moveaxis(error_hm, -1, -2)
    columns = np.broadcast_to(columns, ml.shape + columns.shape[-2:])
    hm_row = np.take_along_axis(columns, ml[..., None, None], axis=-2)[..., 0, :]
    hm = average(search(hm_row, offset, comparator, rng),
                 search(hm_row, offset, comparator, rng, swapped=True))
    return hm, ml


def draw_offsets(rng, shape, sigma, kind="gauss", limit=4.0):
    """Residual offsets after the offset trim, Gaussian clipped at limit sigma or uniform over it."""
    if kind == "gauss":
        return np.clip(sigma * rng.standard_normal(shape), -limit * sigma, limit * sigma)
    if kind == "uniform":
        return rng.uniform(-limit * sigma, limit * sigma, shape)
    raise ValueError(f"unknown offset distribution '{kind}'")
