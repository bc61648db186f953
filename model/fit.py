"""Log-normal fit of cell retention times, with cells that outlast the hold."""

from dataclasses import dataclass

import numpy as np
from scipy import optimize, stats

from measure import MeasurementError

FEWEST_CELLS = 32


@dataclass(frozen=True)
class LogNormal:
    """ln t is normal with mean mu and standard deviation sigma (t in seconds)."""

    mu: float
    sigma: float
    cells: int
    censored: int

    @property
    def median(self):
        return float(np.exp(self.mu))


def fit_log_normal(times, censored=None):
    """Maximum-likelihood fit of ln t to a normal distribution.

    A censored cell held its level to the end of the hold, so all that is known is
    t > its time, and it enters the likelihood as 1 - Phi((ln t - mu) / sigma).
    """
    times = np.asarray(times, dtype=float)
    censored = np.zeros(times.shape, dtype=bool) if censored is None else np.asarray(censored, dtype=bool)
    if times.ndim != 1 or censored.shape != times.shape:
        raise MeasurementError("times and censored flags must be equal 1-D arrays")
    if len(times) < FEWEST_CELLS:
        raise MeasurementError(f"{len(times)} cells are too few for a fit; at least {FEWEST_CELLS} are needed")
    if not np.all(np.isfinite(times)) or np.any(times <= 0):
        raise MeasurementError("every retention time must be positive and finite")

    log_time = np.log(times)
    crossed = log_time[~censored]
    if len(crossed) < len(times) / 2:
        raise MeasurementError(f"only {len(crossed)} of {len(times)} cells crossed their level within the hold")
    if np.ptp(crossed) <= 1e-9 * max(1.0, np.abs(crossed).max()):
        raise MeasurementError("the retention times have no spread, so no sigma can be fitted")

    mu = crossed.mean()
    sigma = crossed.std(ddof=1)
    if not np.any(censored):
        return LogNormal(float(mu), float(sigma), len(times), 0)

    held = log_time[censored]

    def negative_log_likelihood(parameters):
        mu, log_sigma = parameters
        sigma = np.exp(log_sigma)
        return -(stats.norm.logpdf(crossed, mu, sigma).sum() + stats.norm.logsf(held, mu, sigma).sum())

    result = optimize.minimize(negative_log_likelihood, [mu, np.log(sigma)], method="Nelder-Mead",
                               options={"xatol": 1e-6, "fatol": 1e-9, "maxiter": 2000})
    if not result.success:
        raise MeasurementError(f"the censored fit did not converge: {result.message}")
    mu, log_sigma = result.x
    return LogNormal(float(mu), float(np.exp(log_sigma)), len(times), int(censored.sum()))
