import numpy as np
import pytest
from scipy import stats

from measure import MeasurementError
from model import bench
from model.failure import Model, Offset
from model.fit import LogNormal, fit_log_normal


# log-normal fit
def test_fit_recovers_set_parameters():
    generator = np.random.default_rng(7)
    mu, sigma = np.log(300e-6), 0.3
    fit = fit_log_normal(np.exp(generator.normal(mu, sigma, 2000)))
    assert fit.median == pytest.approx(300e-6, rel=0.05)
    assert fit.sigma == pytest.approx(sigma, rel=0.05)
    assert fit.censored == 0


def test_fit_with_cells_that_outlast_the_hold():
    generator = np.random.default_rng(11)
    mu, sigma = np.log(2.6e-3), 0.35
    times = np.exp(generator.normal(mu, sigma, 2000))
    hold = np.quantile(times, 0.8)
    censored = times > hold
    fit = fit_log_normal(np.minimum(times, hold), censored)
    assert fit.censored == censored.sum()
    assert fit.median == pytest.approx(2.6e-3, rel=0.05)
    assert fit.sigma == pytest.approx(sigma, rel=0.05)
    # dropping the censored cells would bias both parameters low
    naive = fit_log_normal(times[~censored])
    assert naive.sigma < 0.9 * sigma


def test_fit_needs_spread():
    with pytest.raises(MeasurementError, match="no spread"):
        fit_log_normal(np.full(128, 200e-6))


def test_fit_needs_enough_cells():
    with pytest.raises(MeasurementError, match="too few"):
        fit_log_normal(np.exp(np.random.default_rng(1).normal(-8, 0.3, 16)))


def test_fit_refuses_bad_times():
    times = np.exp(np.random.default_rng(2).normal(-8, 0.3, 64))
    times[5] = 0
    with pytest.raises(MeasurementError):
        fit_log_normal(times)
    times[5] = np.nan
    with pytest.raises(MeasurementError):
        fit_log_normal(times)


def test_fit_refuses_mostly_censored_input():
    times = np.exp(np.random.default_rng(3).normal(-8, 0.3, 64))
    with pytest.raises(MeasurementError, match="crossed"):
        fit_log_normal(times, np.arange(64) < 40)


# failure probability
def fixed_model(k, mean=0.0, sigma=1e-3):
    return Model(LogNormal(np.log(100e-6), 0.3, 128, 0), Offset(mean, sigma), np.array(k, dtype=float))


def test_failure_without_offset_is_the_log_normal_cdf():
    model = fixed_model([0.0, 0.0])
    for interval in (20e-6, 100e-6, 400e-6):
        expected = stats.norm.cdf((np.log(interval) - np.log(100e-6)) / 0.3)
        assert model.bit_failure(interval)[0] == pytest.approx(expected, rel=1e-9)
    assert model.median() == pytest.approx(100e-6, rel=1e-6)


def test_offset_widens_and_shifts_the_spread():
    # k = 20 per volt and 15 mV of sigma add 0.3 to sigma in quadrature
    model = fixed_model([20.0], mean=10e-3, sigma=15e-3)
    interval = 20e-6
    spread = np.hypot(0.3, 0.3)
    expected = stats.norm.cdf((np.log(interval) - np.log(100e-6) - 0.2) / spread)
    assert model.bit_failure(interval)[0] == pytest.approx(expected, rel=1e-9)
    assert model.median() == pytest.approx(100e-6 * np.exp(0.2), rel=1e-6)


def test_cells_mix_with_equal_weight():
    pair = fixed_model([0.0, 40.0], sigma=10e-3).bit_failure(30e-6)[0]
    first = fixed_model([0.0], sigma=10e-3).bit_failure(30e-6)[0]
    second = fixed_model([40.0], sigma=10e-3).bit_failure(30e-6)[0]
    assert pair == pytest.approx((first + second) / 2, rel=1e-9)
    assert second > first


def test_far_tail_stays_positive():
    model = fixed_model([0.0])
    log_failure = model.log_bit_failure(1e-6)[0]
    expected = stats.norm.logcdf((np.log(1e-6) - np.log(100e-6)) / 0.3)
    assert log_failure == pytest.approx(expected, rel=1e-9)
    assert log_failure < np.log(1e-50)


def test_macro_failure_of_256_bits():
    model = fixed_model([0.0])
    bit = model.bit_failure(40e-6)[0]
    assert model.macro_failure(40e-6)[0] == pytest.approx(1 - (1 - bit) ** 256, rel=1e-9)
    small = model.bit_failure(10e-6)[0]
    assert model.macro_failure(10e-6)[0] == pytest.approx(256 * small, rel=1e-3)


def test_model_refuses_bad_inputs():
    with pytest.raises(MeasurementError):
        fixed_model([], sigma=1e-3)
    with pytest.raises(MeasurementError):
        fixed_model([1.0], sigma=0)
    with pytest.raises(MeasurementError):
        fixed_model([np.nan])


# decay crossing
def test_crossing_and_slope_of_a_ramp():
    time = np.linspace(30e-9, 1e-3, 1001)
    falling = 1.4 - 500 * (time - time[0])
    seconds, rate = bench.crossing_and_slope(time, falling, 1.0, "falling")
    assert seconds == pytest.approx(0.8e-3, rel=1e-6)
    assert rate == pytest.approx(-500, rel=1e-6)
    seconds, rate = bench.crossing_and_slope(time, falling, 0.2, "falling")
    assert seconds is None and rate is None


# transistor median search
def test_transistor_median_brackets_and_interpolates(monkeypatch):
    true_times = np.exp(np.linspace(np.log(1e-3), np.log(4e-3), 128))
    runs = []

    def reads(setup, hold, supply, run):
        runs.append(hold)
        return int(np.sum(true_times <= hold))

    monkeypatch.setattr(bench, "failed_reads", reads)
    median = bench.transistor_median(None, 1.8, 1.0e-3, 0.3)
    assert median == pytest.approx(np.median(true_times), rel=0.03)
    assert len(runs) <= bench.CHECK_RUNS


def test_transistor_median_fails_without_a_bracket(monkeypatch):
    monkeypatch.setattr(bench, "failed_reads", lambda setup, hold, supply, run: 0)
    with pytest.raises(MeasurementError, match="bracket"):
        bench.transistor_median(None, 1.8, 1e-3, 0.3)
