# ------------------------------------------------------------------------------
# errors.py   conversion errors, noise and the output spectrum
# ------------------------------------------------------------------------------
from dataclasses import dataclass
from typing import Callable, Optional

import numpy as np

from .dac import CODE_BITS, CODE_COUNT
from .sampling import SamplingNetwork

SAMPLE_RATE = 1e6          # Hz
RECORD      = 4096         # samples
CYCLES      = 2039         # odd prime, so every sample falls on a fresh phase
LEVEL_DBFS  = -1.0
FULL_SCALE  = 1.0          # V, differential peak at the pins


# ==============================================================================
# Input
# ==============================================================================

def coherent_sine(samples=RECORD, cycles=CYCLES, level_dbfs=LEVEL_DBFS, rate=SAMPLE_RATE,
                  full_scale=FULL_SCALE, phase=0.0):
    """Pin difference and its slope (V/s) at each sampling instant of a coherent sine."""
    if samples < 16 or not 0 < cycles < samples / 2:
        raise ValueError(f"a coherent record needs 0 < cycles < samples/2, got {cycles} of {samples}")
    if np.gcd(int(cycles), int(samples)) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples repeat phases")
    amplitude = full_scale * 10 ** (level_dbfs / 20)
    angle = 2 * np.pi * cycles * np.arange(samples) / samples + phase
    omega = 2 * np.pi * cycles / samples * rate
    return amplitude * np.sin(angle), amplitude * omega * np.cos(angle)


# ==============================================================================
# Conversion
# ==============================================================================

def convert_batch(trial_levels, held, offsets=0.0, noise=0.0, rng=None):
    """Successive approximation of held (draws, samples) on each draw's DAC.

    trial_levels is (draws, 1024) from Dac.trial_levels. The comparator sees
    held + trial level + offset + a fresh noise draw for every decision, and a
    1 keeps the trial bit.
    """
    levels = np.atleast_2d(np.asarray(trial_levels, dtype=float))
    held = np.atleast_2d(np.asarray(held, dtype=float))
    if levels.shape[-1] != CODE_COUNT:
        raise ValueError(f"trial levels need {CODE_COUNT} codes, got {levels.shape[-1]}")
    if levels.shape[0] != held.shape[0]:
        raise ValueError(f"{levels.shape[0]} DACs against {held.shape[0]} records")
    if noise and rng is None:
        raise ValueError("a seeded numpy Generator is needed for comparator noise")
    offsets = np.broadcast_to(np.asarray(offsets, dtype=float), (held.shape[0],))[:, None]
    code = np.zeros(held.shape, dtype=int)
    for bit in range(CODE_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        sensed = held + np.take_along_axis(levels, trial, axis=-1) + offsets
        if noise:
            sensed = sensed + noise * rng.standard_normal(held.shape)
        code = np.where(sensed > 0, trial, code)
    return code


@dataclass
class ErrorModel:
    """From the pins to the codes at one corner.

    held = sampling network(pins, slopes) + kT/C draw, then the non-linear
    charge of the floating nodes (shift), then the search on each draw's DAC
    with its residual offset and the comparator noise of every decision. The
    comparator noise is an estimate from .noise.
    """
    sampling: SamplingNetwork
    sampled_noise: float                   # V rms, differential, kT/C of both top plates
    comparator_noise: float                # V rms per decision, estimate from .noise
    shift: Optional[Callable] = None       # held -> shift of the held difference, V

    def held(self, pins, slopes, rng, draws=1):
        held = np.broadcast_to(self.sampling.held(pins, slopes), (draws, np.size(pins))).copy()
        if self.sampled_noise:
            held += self.sampled_noise * rng.standard_normal(held.shape)
        if self.shift is not None:
            held += self.shift(held)
        return held

    def convert(self, trial_levels, pins, slopes, offsets, rng):
        levels = np.atleast_2d(trial_levels)
        held = self.held(pins, slopes, rng, levels.shape[0])
        return convert_batch(levels, held, offsets, self.comparator_noise, rng)


# ==============================================================================
# Spectrum
# ==============================================================================

def spectrum(codes):
    """Power in each bin of a real record, DC removed."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise ValueError("a spectrum needs one record of at least 16 samples")
    if not np.all(np.isfinite(codes)):
        raise ValueError("the record holds a value that is not finite")
    return np.abs(np.fft.rfft(codes - codes.mean())) ** 2


def spectrum_figures(codes, cycles=CYCLES):
    """SNDR, SFDR (dB against the signal) and ENOB of a coherent record, no window."""
    power = spectrum(codes)
    if not 0 < cycles < power.size - 1:
        raise ValueError(f"signal bin {cycles} lies outside the spectrum")
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if signal <= 0 or rest.sum() <= 0:
        raise ValueError("the record has no signal or no error to measure")
    sndr = 10 * np.log10(signal / rest.sum())
    return {"sndr_db": float(sndr), "sfdr_db": float(10 * np.log10(signal / rest.max())),
            "enob_bits": float(enob(sndr))}


def enob(sndr_db):
    return (np.asarray(sndr_db) - 1.76) / 6.02


def ideal_sndr_db(bits=CODE_BITS):
    return 6.02 * bits + 1.76


def walden_fj(power_w, enob_bits, rate=SAMPLE_RATE):
    """Energy per conversion step, fJ."""
    if power_w <= 0 or rate <= 0:
        raise ValueError("power and rate must be positive")
    return power_w / (2 ** enob_bits * rate) * 1e15
