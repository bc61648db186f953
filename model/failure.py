"""Bit-failure probability against refresh interval.

A cell fails when its retention is shorter than the refresh interval T. Its retention t0 at
the columns' mean threshold is log-normal (mu, sigma). The offset v of the amplifier that
reads it, taken about the mean of the drawn amplifiers that set that threshold, is Gaussian
with zero mean and deviation offset_sigma, and moves the cell's fail level, which moves ln t
by k * v, where k is the cell's sensitivity d(ln t)/dv from the local slope of its decay.
Then ln t = ln t0 + k v is normal with mean mu and variance sigma^2 + k^2 offset_sigma^2,
and over the simulated cells' sensitivities k_i

    p_fit(T) = (1/N) sum_i Phi((ln T - mu) / sqrt(sigma^2 + k_i^2 offset_sigma^2))

A fraction f of the cells failed outright (no level, or past it when the hold starts), so

    p(T) = f + (1 - f) p_fit(T)

and p = f when too few cells are left to fit.
"""

from dataclasses import dataclass

import numpy as np
from scipy import optimize, special, stats

from measure import MeasurementError
from model.fit import LogNormal

BITS = 256


@dataclass(frozen=True)
class Offset:
    """Sense-amplifier input offset of the offset bench, V."""

    mean: float
    sigma: float


@dataclass(frozen=True)
class Model:
    retention: LogNormal | None
    offset_sigma: float
    sensitivity: np.ndarray
    failed: float = 0.0

    def __post_init__(self):
        if not 0 <= self.failed <= 1:
            raise MeasurementError(f"a failed fraction of {self.failed} is not a fraction")
        if self.retention is None:
            if self.failed == 0:
                raise MeasurementError("the model needs a fit unless cells failed")
            object.__setattr__(self, "sensitivity", np.zeros(0))
            return
        sensitivity = np.asarray(self.sensitivity, dtype=float)
        if sensitivity.ndim != 1 or len(sensitivity) == 0 or not np.all(np.isfinite(sensitivity)):
            raise MeasurementError("the model needs a finite sensitivity for at least one cell")
        if not (self.offset_sigma > 0 and np.isfinite(self.offset_sigma)):
            raise MeasurementError("the offset needs a positive, finite sigma")
        object.__setattr__(self, "sensitivity", sensitivity)

    def log_fit_failure(self, interval):
        """Natural log of p_fit, the failure probability of the cells that were fitted."""
        interval = np.atleast_1d(np.asarray(interval, dtype=float))
        k = self.sensitivity[None, :]
        spread = np.sqrt(self.retention.sigma**2 + (k * self.offset_sigma) ** 2)
        per_cell = stats.norm.logcdf((np.log(interval)[:, None] - self.retention.mu) / spread)
        return special.logsumexp(per_cell, axis=1) - np.log(k.shape[1])

    def log_bit_failure(self, interval):
        """Natural log of the per-bit failure probability at each refresh interval (s)."""
        interval = np.atleast_1d(np.asarray(interval, dtype=float))
        with np.errstate(divide="ignore"):
            log_failed = np.log(self.failed)
        if self.retention is None:
            return np.full(interval.shape, log_failed)
        if self.failed == 0:
            return self.log_fit_failure(interval)
        return np.logaddexp(log_failed, np.log1p(-self.failed) + self.log_fit_failure(interval))

    def bit_failure(self, interval):
        return np.exp(self.log_bit_failure(interval))

    def macro_failure(self, interval):
        """Probability that at least one of the 256 bits fails, 1 - (1 - p)^256."""
        with np.errstate(divide="ignore"):
            return -np.expm1(BITS * np.log1p(-self.bit_failure(interval)))

    def quantile(self, share):
        """Refresh interval at which a share of the bits fails."""
        if self.failed >= share:
            raise MeasurementError(f"{self.failed:.3g} of the cells failed outright, so no interval "
                                   f"gives a failure probability of {share}")
        if self.retention is None:
            raise MeasurementError(f"too few cells are left to fit, so no interval gives a failure "
                                   f"probability of {share}")

        def excess(log_interval):
            return self.log_bit_failure(np.exp(log_interval))[0] - np.log(share)

        centre = self.retention.mu
        width = 10 * (self.retention.sigma + np.abs(self.sensitivity).max() * self.offset_sigma) + 1
        return float(np.exp(optimize.brentq(excess, centre - width, centre + width, xtol=1e-9)))

    def median(self):
        """Refresh interval at which half of the bits fail."""
        return self.quantile(0.5)
