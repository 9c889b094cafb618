# ------------------------------------------------------------------------------
# dac.py   differential DAC, SAR conversion and linearity
# ------------------------------------------------------------------------------
import numpy as np

from .array import BITS, CONVERSION_BITS

CODE_BITS  = 10
CODE_COUNT = 1 << CODE_BITS
FULL_CODE  = CODE_COUNT - 1
SAMPLING   = 1 << (CODE_BITS - 1)     # H5 high while sampling
FIRST_TRIAL = SAMPLING                # decided on the held sample
L0_INDEX   = CODE_BITS - 1            # column of L0 in H5..L0

# code bit set per conversion bit, columns H5..L0
CODE_MATRIX = ((np.arange(CODE_COUNT)[:, None] >> np.arange(CODE_BITS - 1, -1, -1)) & 1).astype(float)


def conversion_weights(weights):
    """Drop the cal bit, keeping H5..L0."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape[-1] == len(BITS):
        return weights[..., :len(CONVERSION_BITS)]
    if weights.shape[-1] != len(CONVERSION_BITS):
        raise ValueError(f"weights need {len(BITS)} or {len(CONVERSION_BITS)} entries per half")
    return weights


def step_error(wp, wn, start, stop):
    """(V(stop) - V(start))/LSB - 1, with LSB = (V(1023) - V(0))/1023, straight from weights."""
    both = conversion_weights(wp) + conversion_weights(wn)
    lsb = both.sum(-1) / FULL_CODE
    change = both @ (CODE_MATRIX[stop] - CODE_MATRIX[start])
    return change / lsb - 1


class Dac:
    """Held TOP_P - TOP_N for every code, with both halves sampled on H5.

    level(c) = VREF * [(W_P(~c) - W_P(s)) - (W_N(c) - W_N(s))] with the input removed.
    The search uses these levels except in its first trial, where P stays on the
    sampling pattern and N raises only L0, so that trial's level is -VREF * W_N(L0).
    """

    def __init__(self, wp, wn, vref=1.0):
        self.wp = conversion_weights(wp)
        self.wn = conversion_weights(wn)
        self.vref = float(vref)
        sampled_p = self.wp[..., 0:1]
        sampled_n = self.wn[..., 0:1]
        self.levels = self.vref * (self.wp @ (1 - CODE_MATRIX).T - sampled_p
                                   - self.wn @ CODE_MATRIX.T + sampled_n)
        self.trial_levels = self.levels.copy()
        self.trial_levels[..., FIRST_TRIAL] = -self.vref * self.wn[..., L0_INDEX]

    # ==========================================================================
    # Static figures
    # ==========================================================================

    @property
    def lsb(self):
        """Endpoint LSB of the held voltage, negative since the level falls with the code."""
        return (self.levels[..., FULL_CODE] - self.levels[..., 0]) / FULL_CODE

    @property
    def reach(self):
        """Half the differential span over VREF."""
        return (self.levels[..., 0] - self.levels[..., FULL_CODE]) / (2 * self.vref)

    def step_error(self, start, stop):
        return (self.levels[..., stop] - self.levels[..., start]) / self.lsb - 1

    # ==========================================================================
    # Transfer
    # ==========================================================================

    def thresholds(self, offset=0.0):
        """Input at which the comparator flips for each trial code."""
        return -self.trial_levels - np.asarray(offset)[..., None]

    def code_edges(self, offset=0.0):
        """Lower and upper input edge of each output code of the binary search.

        Code k needs the input above the threshold of every trial that set one of
        its bits and below every trial that was cleared, so a code whose edges cross
        is missing.
        """
        threshold = self.thresholds(offset)
        codes = np.arange(CODE_COUNT)
        lower = np.full(threshold.shape, -np.inf)
        upper = np.full(threshold.shape, np.inf)
        for bit in range(CODE_BITS):
            trial = ((codes >> (bit + 1)) << (bit + 1)) | (1 << bit)
            level = threshold[..., trial]
            kept = ((codes >> bit) & 1).astype(bool)
            lower = np.where(kept, np.maximum(lower, level), lower)
            upper = np.where(kept, upper, np.minimum(upper, level))
        return lower, upper

    def transitions(self, offset=0.0):
        """Transition levels T(1)..T(1023) from the code widths, so missing codes take no width."""
        lower, upper = self.code_edges(offset)
        widths = np.maximum(upper[..., 1:FULL_CODE] - lower[..., 1:FULL_CODE], 0)
        first = upper[..., :1]
        return np.concatenate([first, first + np.cumsum(widths, axis=-1)], axis=-1)

    def dnl(self):
        """DNL of codes 1..1022 in endpoint LSB of the transitions."""
        levels = self.transitions()
        lsb = (levels[..., -1] - levels[..., 0]) / (FULL_CODE - 1)
        return np.diff(levels, axis=-1) / lsb[..., None] - 1

    def inl(self):
        """INL at transitions 1..1023 against the endpoint line."""
        levels = self.transitions()
        lsb = (levels[..., -1] - levels[..., 0]) / (FULL_CODE - 1)
        return (levels - levels[..., :1]) / lsb[..., None] - np.arange(FULL_CODE)

    # ==========================================================================
    # Conversion
    # ==========================================================================

    def convert(self, vd, offset=0.0, noise=0.0, rng=None):
        """Successive approximation of the differential input vd, MSB first.

        The comparator returns 1 when TOP_P - TOP_N + offset plus a fresh noise
        draw is above zero, and a 1 keeps the trial bit.
        """
        if self.levels.ndim != 1:
            raise ValueError("convert works on one DAC, not a batch")
        if noise and rng is None:
            raise ValueError("a seeded numpy Generator is needed for comparator noise")
        vd = np.asarray(vd, dtype=float)
        code = np.zeros(vd.shape, dtype=int)
        for bit in range(CODE_BITS - 1, -1, -1):
            trial = code | (1 << bit)
            sensed = vd + self.trial_levels[trial] + offset
            if noise:
                sensed = sensed + noise * rng.standard_normal(vd.shape)
            code = np.where(sensed > 0, trial, code)
        return code
