"""Bit-failure probability of the retention tracking mode.

In the tracking mode a bit that holds state s goes unrefreshed for at most

    W_s = T_m + P_s + B + S

after it was written, where T_m is the trip time of its column's monitor of the same state and
P_s, B and S come from model/tracking.py (longest_wait). The bit fails when its retention t is
shorter than W_s.

The cells of state s are the static model fitted to that state alone: ln t is normal with mean
mu_s and variance sigma_s^2 + k_i^2 sigma_os^2 over the fitted cells' sensitivities k_i, which
gives p_cell,s(T), the probability that t < T. The monitors' trip times are log-normal too,

    ln T_m ~ N(nu_s, tau_s^2),  tau_s^2 = var(ln T_m) + mean(k_m^2) sigma_os^2

with nu_s and var(ln T_m) the mean and the n - 1 variance over the drawn monitors and k_m their
own sensitivities. A cell and its monitor are drawn independently, so with z standard normal

    p_s = integral of phi(z) p_cell,s(W_s(exp(nu_s + tau_s z))) dz

A column's amplifier offset moves a cell's level and its monitor's level the same way, so the
two times are in fact positively correlated, and taking them as independent overstates the
spread of t - W_s, which errs towards failure. A bit may hold either state, so the mode's
bit-failure probability is the larger of p_0 and p_1.
"""

from dataclasses import dataclass

import numpy as np
from scipy import stats

from measure import MeasurementError
from model import tracking
from model.failure import Model

STATES = (0, 1)

# the integral over z, on a grid far past where phi leaves any weight
Z_REACH = 10.0
Z_POINTS = 4001


@dataclass(frozen=True)
class Monitors:
    """Log-normal trip times of one state's monitors: ln T_m ~ N(mu, sigma^2)."""

    mu: float
    sigma: float
    count: int

    @property
    def median(self):
        return float(np.exp(self.mu))


def fit_monitors(times, sensitivity, offset_sigma):
    """Mean and spread of ln T_m over the drawn monitors, the offset's share added to the spread."""
    times = np.asarray(times, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if times.ndim != 1 or len(times) < 2:
        raise MeasurementError(f"{times.size} monitor trip times are too few for a spread; at least 2 are needed")
    if not np.all(np.isfinite(times)) or np.any(times <= 0):
        raise MeasurementError("every monitor trip time must be positive and finite")
    if sensitivity.shape != times.shape or not np.all(np.isfinite(sensitivity)):
        raise MeasurementError("every monitor needs one finite sensitivity")
    if not (offset_sigma >= 0 and np.isfinite(offset_sigma)):
        raise MeasurementError("the offset needs a finite sigma")
    log_time = np.log(times)
    spread = log_time.var(ddof=1) + np.mean(sensitivity**2) * offset_sigma**2
    return Monitors(float(log_time.mean()), float(np.sqrt(spread)), len(times))


@dataclass(frozen=True)
class TrackState:
    """The cells and the monitors of one state, and the fixed part of the wait, P_s + B + S."""

    state: int
    cells: Model
    monitors: Monitors
    fixed_wait: float

    @classmethod
    def at_constants(cls, state, cells, monitors):
        return cls(state, cells, monitors, tracking.longest_wait(0.0, state))

    def wait(self, monitor_trip):
        """W_s for a monitor that trips at monitor_trip (s)."""
        return monitor_trip + self.fixed_wait

    def bit_failure(self):
        """p_s, the cells' failure probability at W_s averaged over the monitors' spread."""
        z = np.linspace(-Z_REACH, Z_REACH, Z_POINTS)
        trip = np.exp(self.monitors.mu + self.monitors.sigma * z)
        return float(np.trapezoid(stats.norm.pdf(z) * self.cells.bit_failure(self.wait(trip)), z))


def track_failure(states):
    """The mode's bit-failure probability, the larger over the states, and each state's own."""
    per_state = {state.state: state.bit_failure() for state in states}
    if sorted(per_state) != list(STATES):
        raise MeasurementError(f"the mode needs one model of each state, not of {sorted(per_state)}")
    return max(per_state.values()), per_state
