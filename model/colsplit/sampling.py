# ------------------------------------------------------------------------------
# sampling.py   sampling network from the pins to the held top plates
# ------------------------------------------------------------------------------
import numpy as np

from .analysis import tie_noise


class SamplingError(RuntimeError):
    pass


class SamplingNetwork:
    """Held difference from the pin difference v (V) and its slope (V/s) at the opening.

    held = S(v) - G * slope * (tau0 + tau2 * v**2). S interpolates the held
    levels of the DC samples linearly, and carries on past the end levels with
    the end segments' slopes. G is the slope of a straight line through them.
    The odd part of the delay cancels between the halves, so only its even
    part is kept.
    """

    def __init__(self, pins, held, tau0, tau2, source=""):
        self.pins = np.asarray(pins, dtype=float)
        self.levels = np.asarray(held, dtype=float)
        if self.pins.ndim != 1 or self.pins.shape != self.levels.shape or self.pins.size < 5:
            raise SamplingError(f"static transfer needs at least 5 matching levels, "
                                f"got {self.pins.size} and {self.levels.size}")
        if not (np.all(np.isfinite(self.pins)) and np.all(np.isfinite(self.levels))):
            raise SamplingError("static transfer holds a level that is not finite")
        if np.any(np.diff(self.pins) <= 0):
            raise SamplingError("static transfer levels must rise strictly")
        if np.ptp(self.pins) < 1.0:
            raise SamplingError(f"static transfer needs levels over at least 1 V, got {np.ptp(self.pins):.3g} V")
        if np.any(np.diff(self.levels) <= 0):
            raise SamplingError("held levels do not rise with the pin voltage")
        if not (np.isfinite(tau0) and np.isfinite(tau2)):
            raise SamplingError(f"tracking delay is not finite: {tau0}, {tau2}")
        self.line = np.polynomial.polynomial.polyfit(self.pins, self.levels, 1)
        if not 0.25 < self.gain <= 1.0 + 1e-9:
            raise SamplingError(f"sampling gain {self.gain:.4g} is outside 0.25 to 1")
        self.tau0 = float(tau0)
        self.tau2 = float(tau2)
        self.source = source

    @property
    def gain(self):
        return float(self.line[1])

    @property
    def pedestal(self):
        return float(self.static(0.0))

    def static(self, pins):
        pins = np.asarray(pins, dtype=float)
        held = np.interp(pins, self.pins, self.levels)
        low = (self.levels[1] - self.levels[0]) / (self.pins[1] - self.pins[0])
        high = (self.levels[-1] - self.levels[-2]) / (self.pins[-1] - self.pins[-2])
        held = np.where(pins < self.pins[0], self.levels[0] + low * (pins - self.pins[0]), held)
        return np.where(pins > self.pins[-1], self.levels[-1] + high * (pins - self.pins[-1]), held)

    def held(self, pins, slopes=0.0):
        pins = np.asarray(pins, dtype=float)
        return self.static(pins) - self.gain * np.asarray(slopes) * (self.tau0 + self.tau2 * pins ** 2)

    def figures(self):
        """Gain, pedestal, largest departure from the straight line and the delay terms."""
        departure = self.levels - np.polynomial.polynomial.polyval(self.pins, self.line)
        return {"gain": self.gain, "pedestal_mv": self.pedestal * 1e3,
                "departure_uv": float(np.abs(departure).max() * 1e6),
                "tau0_ps": self.tau0 * 1e12, "tau2_ps_per_v2": self.tau2 * 1e12}

    def to_json(self):
        return {"pins": self.pins.tolist(), "held": self.levels.tolist(), "tau0": self.tau0,
                "tau2": self.tau2, "source": self.source}

    @classmethod
    def from_json(cls, data):
        try:
            return cls(data["pins"], data["held"], data["tau0"], data["tau2"], data.get("source", ""))
        except (KeyError, TypeError) as error:
            raise SamplingError(f"sampling transfer lacks {error}") from None


def fit_tracking(static, gain, pins, slopes, held):
    """Least-squares tau0 and tau2 from the samples of a sine."""
    pins = np.asarray(pins, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    held = np.asarray(held, dtype=float)
    if not pins.shape == slopes.shape == held.shape or pins.size < 4:
        raise SamplingError("tracking fit needs at least four samples with pins, slopes and held values")
    if np.ptp(slopes) <= 0:
        raise SamplingError("tracking fit needs samples at different slopes")
    residual = held - static(pins)
    basis = np.stack([-gain * slopes, -gain * slopes * pins ** 2], axis=-1)
    (tau0, tau2), *_ = np.linalg.lstsq(basis, residual, rcond=None)
    return float(tau0), float(tau2)


def sampled_noise(top_capacitance, temperature_c):
    """Differential rms of the kT/C noise that the two top switches leave when they open, V."""
    if not (top_capacitance > 0 and np.isfinite(top_capacitance)):
        raise SamplingError(f"top-plate capacitance must be positive, got {top_capacitance}")
    return tie_noise(top_capacitance, temperature_c)
