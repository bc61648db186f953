"""Bit-failure probability against refresh interval.

A cell fails when its retention is shorter than the refresh interval T. Its zero-offset
retention t0 is log-normal (mu, sigma). The amplifier's offset v is Gaussian
(offset_mean, offset_sigma) and moves the cell's fail level, which moves ln t by
k * v, where k is the cell's sensitivity d(ln t)/dv from the local slope of its decay.
Then ln t = ln t0 + k v is normal with mean mu + k offset_mean and variance
sigma^2 + k^2 offset_sigma^2, and over the simulated cells' sensitivities k_i

    P(t < T) = (1/N) sum_i Phi((ln T - mu - k_i offset_mean) / sqrt(sigma^2 + k_i^2 offset_sigma^2))
"""

from dataclasses import dataclass

import numpy as np
from scipy import optimize, special, stats

from measure import MeasurementError
from model.fit import LogNormal

BITS = 256


@dataclass(frozen=True)
class Offset:
    """Sense-amplifier input offset, V."""

    mean: float
    sigma: float


@dataclass(frozen=True)
class Model:
    retention: LogNormal
    offset: Offset
    sensitivity: np.ndarray

    def __post_init__(self):
        sensitivity = np.asarray(self.sensitivity, dtype=float)
        if sensitivity.ndim != 1 or len(sensitivity) == 0 or not np.all(np.isfinite(sensitivity)):
            raise MeasurementError("the model needs a finite sensitivity for at least one cell")
        if not (self.offset.sigma > 0 and np.isfinite(self.offset.mean)):
            raise MeasurementError("the offset needs a finite mean and a positive sigma")
        object.__setattr__(self, "sensitivity", sensitivity)

    def log_bit_failure(self, interval):
        """Natural log of the per-bit failure probability at each refresh interval (s)."""
        interval = np.atleast_1d(np.asarray(interval, dtype=float))
        k = self.sensitivity[None, :]
        centre = self.retention.mu + k * self.offset.mean
        spread = np.sqrt(self.retention.sigma**2 + (k * self.offset.sigma) ** 2)
        per_cell = stats.norm.logcdf((np.log(interval)[:, None] - centre) / spread)
        return special.logsumexp(per_cell, axis=1) - np.log(k.shape[1])

    def bit_failure(self, interval):
        return np.exp(self.log_bit_failure(interval))

    def macro_failure(self, interval):
        """Probability that at least one of the 256 bits fails, 1 - (1 - p)^256."""
        with np.errstate(divide="ignore"):
            return -np.expm1(BITS * np.log1p(-self.bit_failure(interval)))

    def median(self):
        """Refresh interval at which half of the bits fail."""
        def excess(log_interval):
            return self.log_bit_failure(np.exp(log_interval))[0] - np.log(0.5)

        centre = self.retention.mu + np.median(self.sensitivity) * self.offset.mean
        width = 10 * (self.retention.sigma + np.abs(self.sensitivity).max() * self.offset.sigma) + 1
        return float(np.exp(optimize.brentq(excess, centre - width, centre + width, xtol=1e-9)))
