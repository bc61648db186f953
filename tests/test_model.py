import numpy as np
import pytest
from scipy import stats

from measure import MeasurementError
from measure.rawfile import RawFile
from model import bench, levels
from model.array import CYCLE, COLUMNS, HOLD_RECORD_START, READ_ROWS, ROWS, Reads, cell_name, node_name
from model.failure import Model, Offset
from model.fit import LogNormal, fit_log_normal
from model.levels import DRIFT_LIMIT, Levels
from model.track import Monitors, TrackState, fit_monitors, track_failure


def raw_file(vectors):
    names = list(vectors)
    return RawFile(None, "synthetic", "Transient Analysis", names, np.column_stack([vectors[name] for name in names]))


# log-normal fit
def test_fit_recovers_set_parameters():
    generator = np.random.default_rng(7)
    mu, sigma = np.log(300e-6), 0.3
    fit = fit_log_normal(np.exp(generator.normal(mu, sigma, 2000)))
    assert fit.median == pytest.approx(300e-6, rel=0.05)
    assert fit.sigma == pytest.approx(sigma, rel=0.05)
    assert fit.censored == 0


def test_uncensored_fit_is_the_mean_and_the_n_minus_1_deviation():
    log_times = np.log(200e-6) + 0.25 * np.tile([-1.0, 1.0], 20)
    fit = fit_log_normal(np.exp(log_times))
    assert fit.mu == pytest.approx(np.log(200e-6), abs=1e-12)
    assert fit.sigma == pytest.approx(0.25 * np.sqrt(40 / 39), rel=1e-9)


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


def test_censored_fit_solves_the_likelihood_equations():
    # the scores of the censored normal likelihood, written out, vanish at the fit
    generator = np.random.default_rng(5)
    times = np.exp(generator.normal(np.log(1e-3), 0.3, 128))
    hold = np.quantile(times, 0.7)
    censored = times > hold
    fit = fit_log_normal(np.minimum(times, hold), censored)
    crossed = np.log(times[~censored])
    z_held = (np.log(hold) - fit.mu) / fit.sigma
    hazard = stats.norm.pdf(z_held) / stats.norm.sf(z_held)
    z = (crossed - fit.mu) / fit.sigma
    score_mu = z.sum() + censored.sum() * hazard
    score_sigma = (z**2 - 1).sum() + censored.sum() * z_held * hazard
    assert abs(score_mu) < 1e-3 and abs(score_sigma) < 1e-3
    # and it is not the fit of the crossed cells alone, nor of the held cells taken as crossing at the hold
    assert fit.sigma > 1.1 * fit_log_normal(times[~censored]).sigma
    assert fit.sigma > 1.1 * fit_log_normal(np.minimum(times, hold)).sigma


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
def fixed_model(k, sigma=1e-3, failed=0.0):
    return Model(LogNormal(np.log(100e-6), 0.3, 128, 0), sigma, np.array(k, dtype=float), failed)


def test_failure_without_offset_is_the_log_normal_cdf():
    model = fixed_model([0.0, 0.0])
    for interval in (20e-6, 100e-6, 400e-6):
        expected = stats.norm.cdf((np.log(interval) - np.log(100e-6)) / 0.3)
        assert model.bit_failure(interval)[0] == pytest.approx(expected, rel=1e-9)
    assert model.median() == pytest.approx(100e-6, rel=1e-6)
    assert model.quantile(0.05) == pytest.approx(100e-6 * np.exp(0.3 * stats.norm.ppf(0.05)), rel=1e-6)


def test_offset_widens_the_spread_without_a_shift():
    # k = 20 per volt and 15 mV of sigma add 0.3 to sigma in quadrature
    model = fixed_model([20.0], sigma=15e-3)
    interval = 20e-6
    expected = stats.norm.cdf((np.log(interval) - np.log(100e-6)) / np.hypot(0.3, 0.3))
    assert model.bit_failure(interval)[0] == pytest.approx(expected, rel=1e-9)
    assert model.median() == pytest.approx(100e-6, rel=1e-6)
    assert model.bit_failure(interval)[0] > fixed_model([0.0], sigma=15e-3).bit_failure(interval)[0]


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
        fixed_model([])
    with pytest.raises(MeasurementError):
        fixed_model([1.0], sigma=0)
    with pytest.raises(MeasurementError):
        fixed_model([np.nan])
    with pytest.raises(MeasurementError):
        fixed_model([1.0], failed=1.5)
    with pytest.raises(MeasurementError):
        Model(None, np.nan, [], 0.0)


# failed cells in the model
def test_failed_fraction_adds_to_the_fit():
    fit_only = fixed_model([0.0, 30.0], sigma=8e-3)
    model = fixed_model([0.0, 30.0], sigma=8e-3, failed=0.1)
    for interval in (1e-6, 60e-6, 100e-6, 300e-6):
        p_fit = fit_only.bit_failure(interval)[0]
        assert model.bit_failure(interval)[0] == pytest.approx(0.1 + 0.9 * p_fit, rel=1e-9)
    # far below the fit's tail the failed cells are all that is left
    assert model.bit_failure(1e-6)[0] == pytest.approx(0.1, rel=1e-12)
    share = (0.3 - 0.1) / 0.9
    assert fixed_model([0.0], failed=0.1).quantile(0.3) == pytest.approx(
        100e-6 * np.exp(0.3 * stats.norm.ppf(share)), rel=1e-6)


def test_one_failed_cell_fails_the_bit_failure_limit():
    model = fixed_model([1.0], failed=1 / 128)
    assert model.bit_failure(5e-6)[0] == pytest.approx(1 / 128, rel=1e-9)
    assert model.bit_failure(5e-6)[0] > 1e-6


def test_failed_fraction_alone_when_too_few_cells_are_left():
    model = Model(None, np.nan, [], 0.75)
    assert np.allclose(model.bit_failure([1e-6, 5e-6, 1e-3]), 0.75, rtol=1e-12)
    assert model.macro_failure(5e-6)[0] == pytest.approx(1 - 0.25**256, rel=1e-12)
    with pytest.raises(MeasurementError, match="failed outright"):
        model.median()
    assert Model(None, np.nan, [], 1.0).bit_failure(5e-6)[0] == 1.0


def synthetic_cells(times, failed):
    cells = []
    for index, (seconds, lost) in enumerate(zip(times, failed)):
        cell = bench.failed_cell(index // ROWS, index % ROWS)
        if not lost:
            cell.update(retention_s=seconds, censored=False, sensitivity_per_v=2.0, state=1, failed=False)
        cells.append(cell)
    return cells


def test_fit_takes_the_cells_that_did_not_fail():
    generator = np.random.default_rng(21)
    times = np.exp(generator.normal(np.log(500e-6), 0.3, COLUMNS * ROWS))
    failed = np.zeros(len(times), dtype=bool)
    failed[[3, 40, 77, 101]] = True
    model, fitted = bench.fit_model(synthetic_cells(times, failed), Offset(-0.035, 8e-3))
    alone = fit_log_normal(times[~failed])
    assert len(fitted) == 124
    assert model.failed == pytest.approx(4 / 128)
    assert model.retention.mu == pytest.approx(alone.mu, abs=1e-12)
    assert model.retention.sigma == pytest.approx(alone.sigma, rel=1e-12)
    assert model.offset_sigma == 8e-3


def test_too_few_cells_left_give_the_failed_fraction():
    times = np.full(COLUMNS * ROWS, 500e-6)
    failed = np.arange(COLUMNS * ROWS) >= 100
    model, fitted = bench.fit_model(synthetic_cells(times, ~failed), Offset(-0.035, 8e-3))
    assert fitted is None and model.retention is None
    assert model.bit_failure(5e-6)[0] == pytest.approx(100 / 128, rel=1e-12)


# amplifier offsets
OFFSET_LOG = """Circuit: sixteen sense amplifiers
offset_mv = -41.5
offset_mean_mv = -35.25
offset_spread_mv = 8.5
"""


def test_offsets_are_read_in_volts_with_their_sign():
    offset = bench.parse_offsets(OFFSET_LOG, 0, "offset.log")
    assert offset.mean == pytest.approx(-35.25e-3, rel=1e-12)
    assert offset.sigma == pytest.approx(8.5e-3, rel=1e-12)


@pytest.mark.parametrize("text, code", [
    (OFFSET_LOG, 1),
    (OFFSET_LOG.replace("offset_spread_mv = 8.5\n", ""), 0),
    (OFFSET_LOG + "offset_mean_mv = -30\n", 0),
    (OFFSET_LOG.replace("-35.25", "abc"), 0),
    (OFFSET_LOG.replace("8.5", "nan"), 0),
    ("no offset: an amplifier's bracket is pinned at the end of +-128 mV\n", 0),
])
def test_offsets_refuse_a_failed_or_garbled_run(text, code):
    with pytest.raises(MeasurementError):
        bench.parse_offsets(text, code, "offset.log")


# decision levels
def line_levels(threshold, slope, offset, failed=None):
    """Levels of cells whose margin is offset + slope * node, bracketed 40 mV either side of the level."""
    level = (threshold - offset) / slope
    low, high = level - 0.04, level + 0.02
    failed = np.zeros(level.shape, dtype=bool) if failed is None else failed
    return Levels(low, high, offset + slope * low, offset + slope * high, np.full(COLUMNS, threshold - 1e-3),
                  np.full(COLUMNS, threshold + 1e-3), 3, failed, np.zeros(level.shape)), level


def test_level_and_margin_slope_on_known_lines():
    generator = np.random.default_rng(4)
    slope = -generator.uniform(0.3, 1.2, (COLUMNS, ROWS))
    offset = generator.uniform(0.4, 0.9, (COLUMNS, ROWS))
    found, level = line_levels(0.05, slope, offset)
    assert np.allclose(found.margin_slope, slope, rtol=1e-9)
    assert np.allclose(found.level(0.05), level, atol=1e-12)
    # a higher threshold meets a falling margin at a lower node
    assert np.allclose(found.level(0.08), level + 0.03 / slope, atol=1e-12)
    assert np.all(found.level(0.08) < level)


def test_a_failed_cell_has_no_level():
    failed = np.zeros((COLUMNS, ROWS), dtype=bool)
    failed[2, 5] = True
    found, _ = line_levels(0.05, np.full((COLUMNS, ROWS), -0.8), np.full((COLUMNS, ROWS), 0.8), failed)
    assert np.isnan(found.level(0.05)[2, 5]) and np.isnan(found.margin_slope[2, 5])
    assert np.count_nonzero(np.isnan(found.level(0.05))) == 1


# level search on synthetic cells
def fake_array(monkeypatch, slope, offset, column_threshold, drift=None):
    drift = np.zeros(slope.shape) if drift is None else drift
    steps = []

    def run_deck(setup, name, parameters, starts, analysis, vectors):
        steps.append(np.array(starts))
        return np.array(starts)

    def judge_reads(starts, rows=None):
        node = starts + drift
        margin = offset + slope * node
        bit = (margin < column_threshold[:, None]).astype(int)
        return Reads(node, margin, bit, 1.4)

    monkeypatch.setattr(levels, "run_deck", run_deck)
    monkeypatch.setattr(levels, "judge_reads", judge_reads)
    return steps


def test_search_brackets_known_levels(monkeypatch):
    generator = np.random.default_rng(9)
    slope = -generator.uniform(0.6, 1.4, (COLUMNS, ROWS))
    column_threshold = generator.uniform(0.04, 0.10, COLUMNS)
    level = generator.uniform(0.72, 1.05, (COLUMNS, ROWS))
    offset = column_threshold[:, None] - slope * level
    fake_array(monkeypatch, slope, offset, column_threshold)
    found = levels.search(None, 1.4, rows=ROWS)
    assert not found.failed.any()
    assert np.all((found.low <= level) & (level < found.high))
    assert np.all((found.threshold_low <= column_threshold) & (column_threshold < found.threshold_high))
    assert np.allclose(found.margin_slope, slope, rtol=1e-9)
    assert np.allclose(found.level(column_threshold[:, None]), level, atol=1e-9)


def test_search_marks_runaway_and_one_sided_cells_failed(monkeypatch):
    slope = np.full((COLUMNS, ROWS), -1.0)
    column_threshold = np.full(COLUMNS, 0.07)
    level = np.full((COLUMNS, ROWS), 0.9) + 0.01 * np.arange(ROWS)
    offset = column_threshold[:, None] - slope * level
    drift = np.zeros((COLUMNS, ROWS))
    drift[1, 3] = -1.5 * DRIFT_LIMIT
    drift[6, 0] = +1.5 * DRIFT_LIMIT
    # a cell whose margin hardly moves with its node reads 1 at every trial
    slope[4, 9], offset[4, 9] = -0.01, -0.3
    fake_array(monkeypatch, slope, offset, column_threshold, drift)
    found = levels.search(None, 1.4, rows=ROWS)
    expected = np.zeros((COLUMNS, ROWS), dtype=bool)
    expected[1, 3] = expected[6, 0] = expected[4, 9] = True
    assert np.array_equal(found.failed, expected)
    good = ~expected
    assert np.allclose(found.level(column_threshold[:, None])[good], level[good], atol=1e-9)
    assert np.all((found.threshold_low <= column_threshold) & (column_threshold < found.threshold_high))


def test_a_close_bracket_with_crossed_margins_goes_to_its_middle():
    # column 0: a 2.5 mV bracket whose 0 read 0.9 mV below its 1, a 40 mV one crossed
    # the same way, and one whose margins fall as they should
    low = np.array([[0.9487, 0.90, 0.90]])
    high = np.array([[0.9512, 0.94, 0.92]])
    margin_low = np.array([[0.0923, 0.092, 0.11]])
    margin_high = np.array([[0.0932, 0.093, 0.07]])
    both = np.ones((1, 3), dtype=bool)
    new_low, new_high = levels.crossed_to_middle(low, high, margin_low, margin_high, both, [0.09], [2.0])
    found = Levels(low, high, new_low, new_high, np.array([0.088]), np.array([0.092]), 4,
                   np.zeros((1, 3), dtype=bool), np.zeros((1, 3)))
    assert found.level(found.threshold[:, None])[0, 0] == pytest.approx((0.9487 + 0.9512) / 2, abs=1e-12)
    assert found.margin_slope[0, 0] == pytest.approx(-2.0)
    assert (new_low[0, 1], new_high[0, 1]) == (0.092, 0.093)
    assert (new_low[0, 2], new_high[0, 2]) == (0.11, 0.07)


def test_search_stops_after_one_step_when_every_cell_runs_away(monkeypatch):
    slope = np.full((COLUMNS, ROWS), -1.0)
    offset = np.full((COLUMNS, ROWS), 1.0)
    steps = fake_array(monkeypatch, slope, offset, np.full(COLUMNS, 0.07),
                       drift=np.full((COLUMNS, ROWS), -0.4))
    found = levels.search(None, 1.4, rows=ROWS)
    assert found.failed.all() and len(steps) == 1
    assert np.allclose(found.drift, -0.4)
    assert np.isnan(found.threshold).all()


# decay crossing
def test_crossing_and_slope_of_a_ramp():
    time = np.linspace(30e-9, 1e-3, 1001)
    falling = 1.4 - 500 * (time - time[0])
    seconds, rate = bench.crossing_and_slope(time, falling, 1.0, "falling")
    assert seconds == pytest.approx(0.8e-3, rel=1e-6)
    assert rate == pytest.approx(-500, rel=1e-6)
    seconds, rate = bench.crossing_and_slope(time, falling, 0.2, "falling")
    assert seconds is None and rate is None


def test_crossing_and_slope_of_an_exponential_decay():
    tau = 1.2e-3
    time = HOLD_RECORD_START + np.linspace(0, 4e-3, 40001)
    falling = 1.4 * np.exp(-(time - time[0]) / tau)
    seconds, rate = bench.crossing_and_slope(time, falling, 0.9, "falling")
    assert seconds == pytest.approx(tau * np.log(1.4 / 0.9), rel=1e-6)
    assert rate == pytest.approx(-0.9 / tau, rel=1e-3)
    rising = 1.4 - falling
    seconds, rate = bench.crossing_and_slope(time, rising, 0.5, "rising")
    assert seconds == pytest.approx(tau * np.log(1.4 / 0.9), rel=1e-6)
    assert rate == pytest.approx(0.9 / tau, rel=1e-3)


# retention of every cell
TAU_ONE, TAU_ZERO, SUPPLY = 1.0e-3, 3.0e-3, 1.4


def decay_runs(tau_one, tau_zero, length=4e-3):
    time = HOLD_RECORD_START + np.linspace(0, length, 20001)
    elapsed = time - time[0]
    ones, zeros = {"time": time}, {"time": time}
    for column in range(COLUMNS):
        for row in range(ROWS):
            ones[cell_name(column, row)] = SUPPLY * np.exp(-elapsed / tau_one[column, row])
            zeros[cell_name(column, row)] = SUPPLY * (1 - np.exp(-elapsed / tau_zero[column, row]))
    return raw_file(zeros), raw_file(ones)


def retention_case():
    """Columns whose thresholds sit either side of 60 mV; the cells' levels at 60 mV are known."""
    generator = np.random.default_rng(13)
    column_threshold = 0.06 + np.array([-12, -6, -3, 0, 2, 4, 6, 9]) * 1e-3
    slope = -generator.uniform(0.7, 1.3, (COLUMNS, ROWS))
    level = generator.uniform(0.75, 1.0, (COLUMNS, ROWS))
    offset = 0.06 - slope * level
    found, _ = line_levels(0.06, slope, offset)
    found.threshold_low = column_threshold - 1e-3
    found.threshold_high = column_threshold + 1e-3
    return found, level, slope


def test_cell_retention_at_the_columns_mean_threshold():
    found, level, slope = retention_case()
    tau_one = np.full((COLUMNS, ROWS), TAU_ONE)
    tau_zero = np.full((COLUMNS, ROWS), TAU_ZERO)
    tau_zero[0, 0], tau_one[0, 0] = 0.5e-3, 50e-3
    zeros, ones = decay_runs(tau_one, tau_zero)
    cells = {(cell["column"], cell["row"]): cell for cell in bench.cell_retention(found, zeros, ones)}
    for column in range(COLUMNS):
        for row in range(ROWS):
            cell = cells[(column, row)]
            assert cell["level_v"] == pytest.approx(level[column, row], abs=1e-9)
            one = tau_one[column, row] * np.log(SUPPLY / level[column, row])
            zero = tau_zero[column, row] * np.log(SUPPLY / (SUPPLY - level[column, row]))
            assert cell["one_s"] == pytest.approx(min(one, 4e-3), rel=1e-5)
            assert cell["zero_s"] == pytest.approx(min(zero, 4e-3), rel=1e-5)
            state, seconds = (1, one) if one < zero else (0, zero)
            assert cell["state"] == state and cell["retention_s"] == pytest.approx(seconds, rel=1e-5)
            assert not cell["censored"] and not cell["failed"]
            # d(ln t)/dv = 1 / (slope * t * dV/dt), positive for a falling 1 and negative for a rising 0
            rate = -level[column, row] / tau_one[column, row] if state == 1 else \
                (SUPPLY - level[column, row]) / tau_zero[column, row]
            expected = 1 / (slope[column, row] * seconds * rate)
            assert cell["sensitivity_per_v"] == pytest.approx(expected, rel=2e-3)
            assert np.sign(cell["sensitivity_per_v"]) == (1 if state == 1 else -1)


def test_cell_retention_marks_censored_and_failed_cells():
    found, level, _ = retention_case()
    found.failed[3, 7] = True
    tau_one = np.full((COLUMNS, ROWS), TAU_ONE)
    tau_one[5, 2] = 100e-3
    tau_zero = np.full((COLUMNS, ROWS), 100e-3)
    zeros, ones = decay_runs(tau_one, tau_zero)
    ones.values[:, ones.names.index(cell_name(2, 9))] = 0.5
    cells = {(cell["column"], cell["row"]): cell for cell in bench.cell_retention(found, zeros, ones)}
    assert cells[(5, 2)]["censored"] and cells[(5, 2)]["retention_s"] == pytest.approx(4e-3, rel=1e-9)
    for failed in ((3, 7), (2, 9)):
        assert cells[failed]["failed"] and cells[failed]["retention_s"] == 0
    assert sum(cell["failed"] for cell in cells.values()) == 2


def test_cell_retention_needs_every_node():
    found, _, _ = retention_case()
    zeros, ones = decay_runs(np.full((COLUMNS, ROWS), TAU_ONE), np.full((COLUMNS, ROWS), TAU_ZERO))
    keep = [index for index, name in enumerate(ones.names) if name != cell_name(7, 15)]
    ones = RawFile(None, "", "", [ones.names[index] for index in keep], ones.values[:, keep])
    with pytest.raises(MeasurementError, match="no vector"):
        bench.cell_retention(found, zeros, ones)


# reads after a hold
def read_run(read_start, bits, sae_rises=None, middle=None):
    """A raw file of sixteen reads from read_start: SAE rises 3 ns into each, outputs settle by 10 ns."""
    time = np.sort(np.concatenate([read_start - 5e-9 + np.arange(0, 205e-9, 0.05e-9)]))
    vectors = {"time": time, "v(vdd)": np.full(time.shape, SUPPLY), "v(sae)": np.zeros(time.shape)}
    for column in range(COLUMNS):
        vectors[f"v(out{column})"] = np.zeros(time.shape)
    for row in range(ROWS):
        edge = read_start + CYCLE * row
        for rise in range(1 if sae_rises is None else sae_rises[row]):
            vectors["v(sae)"][(time >= edge + (3 + 1.5 * rise) * 1e-9) & (time < edge + (3.7 + 1.5 * rise) * 1e-9)] = SUPPLY
        during = (time >= edge + 4e-9) & (time < edge + CYCLE)
        for column in range(COLUMNS):
            vectors[f"v(out{column})"][during] = SUPPLY * bits[column, row]
    if middle is not None:
        column, row = middle
        edge = read_start + CYCLE * row
        vectors[f"v(out{column})"][(time >= edge + 4e-9) & (time < edge + CYCLE)] = SUPPLY / 2
    return raw_file(vectors)


def test_failed_reads_counts_the_ones_read_as_zero(monkeypatch):
    bits = np.ones((COLUMNS, ROWS), dtype=int)
    bits[0, 0] = bits[3, 15] = bits[7, 8] = 0
    bits[:, 4] = 0
    asked = []

    def run_deck(setup, name, parameters, starts, analysis, vectors, header=None):
        asked.append((name, parameters, header))
        return read_run(float(parameters["read_start"]), bits)

    monkeypatch.setattr(bench, "run_deck", run_deck)
    assert bench.failed_reads(None, 2e-3, SUPPLY, 3, "other.spice") == 3 + COLUMNS
    name, parameters, header = asked[0]
    assert name == "check3" and header == "other.spice"
    assert float(parameters["read_start"]) == pytest.approx(2e-3 + HOLD_RECORD_START, rel=1e-9)
    assert parameters["wbl_hold"] == 0 and parameters["reading"] == 1


@pytest.mark.parametrize("fault", ["no_sae", "two_sae", "middle", "missing"])
def test_failed_reads_refuses_a_bad_read(monkeypatch, fault):
    bits = np.ones((COLUMNS, ROWS), dtype=int)
    rises = np.ones(ROWS, dtype=int)
    rises[6] = {"no_sae": 0, "two_sae": 2}.get(fault, 1)
    raw = read_run(2e-3 + HOLD_RECORD_START, bits, rises, (5, 11) if fault == "middle" else None)
    if fault == "missing":
        keep = [index for index, name in enumerate(raw.names) if name != "v(out6)"]
        raw = RawFile(None, "", "", [raw.names[index] for index in keep], raw.values[:, keep])
    monkeypatch.setattr(bench, "run_deck", lambda *arguments: raw)
    with pytest.raises(MeasurementError):
        bench.failed_reads(None, 2e-3, SUPPLY, 1)


# the check's other draw
def test_other_draw_moves_only_the_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 2\n.param mismatch_factor=1\n.option seed=2 klu\n.temp 27\n")
    setup = bench.Setup(tmp_path, header, tmp_path / "cells.spice")
    other = bench.other_draw(setup)
    assert other.read_text() == header.read_text().replace("seed=2 ", f"seed={2 + bench.CHECK_SEED_OFFSET} ")
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(MeasurementError, match="seed"):
        bench.other_draw(setup)


# transistor median search
def population(median, spread=0.35):
    return np.sort(np.exp(np.log(median) + spread * stats.norm.ppf((np.arange(128) + 0.5) / 128)))


def counted_reads(times, runs):
    def reads(setup, hold, supply, run, header=None):
        runs.append(hold)
        return int(np.sum(times <= hold))
    return reads


@pytest.mark.parametrize("guess", [0.8, 0.93, 0.98, 1.04, 1.12, 1.3])
def test_transistor_median_from_either_side(monkeypatch, guess):
    times = population(2.7e-3)
    runs = []
    monkeypatch.setattr(bench, "failed_reads", counted_reads(times, runs))
    median = bench.transistor_median(None, 1.8, guess * 2.7e-3, 0.35)
    assert median == pytest.approx(2.7e-3, rel=0.015)
    assert runs[0] == guess * 2.7e-3
    # the second read goes to the side of the median, and a bracket within 10% ends the search
    assert (runs[1] - runs[0]) * (2.7e-3 - runs[0]) > 0
    assert len(runs) <= 3
    bracket = sorted(runs[-2:])
    assert bracket[1] / bracket[0] <= bench.CHECK_RESOLUTION


def test_transistor_median_with_a_wrong_spread(monkeypatch):
    # the model's spread is half the population's, so the steps fall short but still close in
    times = population(2.7e-3, spread=0.6)
    runs = []
    monkeypatch.setattr(bench, "failed_reads", counted_reads(times, runs))
    median = bench.transistor_median(None, 1.8, 1.5 * 2.7e-3, 0.3)
    assert median == pytest.approx(2.7e-3, rel=0.03)
    assert len(runs) <= 5


def test_transistor_median_fails_without_a_bracket(monkeypatch):
    monkeypatch.setattr(bench, "failed_reads", lambda setup, hold, supply, run, header=None: 0)
    with pytest.raises(MeasurementError, match="bracket"):
        bench.transistor_median(None, 1.8, 1e-3, 0.3)


# the whole bench when every cell fails
def test_every_cell_failed_gives_a_failing_figure_without_holds(monkeypatch, tmp_path, capsys):
    failed = np.ones((COLUMNS, ROWS), dtype=bool)
    nothing = np.zeros((COLUMNS, ROWS))
    monkeypatch.setattr(bench, "search", lambda setup, supply: Levels(
        nothing, nothing, nothing, nothing, np.full(COLUMNS, np.nan), np.full(COLUMNS, np.nan), 1, failed, np.full((COLUMNS, ROWS), -0.4)))

    def not_run(*arguments):
        raise AssertionError("no hold or offset run is needed when every cell failed")

    monkeypatch.setattr(bench, "hold_run", not_run)
    monkeypatch.setattr(bench, "amplifier_offsets", not_run)
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "h"), ("NETLIST", tmp_path / "n"), ("VDD", "1.4")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert bench.main(["model"]) == 0
    printed = capsys.readouterr().out
    assert "bfp = 1.000000e+00" in printed and "cells_failed = 128" in printed
    assert "drift_largest_mv = 400" in printed
    assert bench.main(["check"]) == 1


# tracking mode
def test_search_places_monitors_without_moving_the_threshold(monkeypatch):
    generator = np.random.default_rng(31)
    slope = -generator.uniform(0.6, 1.4, (COLUMNS, READ_ROWS))
    column_threshold = generator.uniform(0.04, 0.10, COLUMNS)
    level = generator.uniform(0.72, 1.05, (COLUMNS, READ_ROWS))
    offset = column_threshold[:, None] - slope * level
    fake_array(monkeypatch, slope[:, :ROWS], offset[:, :ROWS], column_threshold)
    alone = levels.search(None, 1.4, rows=ROWS)

    # Monitors that read as if their amplifier sat 60 mV away must not move the threshold.
    monitor_threshold = column_threshold + np.where(np.arange(COLUMNS) % 2, 0.06, -0.06)
    offset[:, ROWS:] = monitor_threshold[:, None] - slope[:, ROWS:] * level[:, ROWS:]
    fake_array(monkeypatch, slope, offset, column_threshold)
    found = levels.search(None, 1.4)
    assert np.array_equal(found.threshold_low, alone.threshold_low)
    assert np.array_equal(found.threshold_high, alone.threshold_high)
    assert np.allclose(found.level(column_threshold[:, None])[:, :ROWS], level[:, :ROWS], atol=1e-9)
    assert np.allclose(found.level(monitor_threshold[:, None])[:, ROWS:], level[:, ROWS:], atol=1e-9)


def test_wait_holds_the_check_period_of_each_state():
    cells = fixed_model([0.0])
    monitors = Monitors(np.log(40e-6), 0.2, 8)
    # P + B + S is 5 + 10 + 0.8 us for a 1 and 80 + 10 + 0.8 us for a 0
    assert TrackState.at_constants(1, cells, monitors).wait(40e-6) == pytest.approx(55.8e-6, rel=1e-12)
    assert TrackState.at_constants(0, cells, monitors).wait(40e-6) == pytest.approx(130.8e-6, rel=1e-12)


def test_track_failure_with_no_fixed_wait_compares_two_log_normals():
    cells = fixed_model([0.0])
    monitors = Monitors(np.log(40e-6), 0.2, 8)
    found = TrackState(1, cells, monitors, 0.0).bit_failure()
    expected = stats.norm.cdf((np.log(40e-6) - np.log(100e-6)) / np.hypot(0.3, 0.2))
    assert found == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("state, wait", [(1, 55.8e-6), (0, 130.8e-6)])
def test_track_failure_of_a_fixed_monitor_is_the_cells_failure_at_the_wait(state, wait):
    cells = fixed_model([0.0])
    found = TrackState.at_constants(state, cells, Monitors(np.log(40e-6), 0.0, 8)).bit_failure()
    assert found == pytest.approx(stats.norm.cdf((np.log(wait) - np.log(100e-6)) / 0.3), rel=1e-6)


def test_track_failure_takes_the_weaker_state_in_either_order():
    cells = fixed_model([0.0])
    one = TrackState.at_constants(1, cells, Monitors(np.log(40e-6), 0.1, 8))
    zero = TrackState.at_constants(0, cells, Monitors(np.log(20e-6), 0.1, 8))
    worst, per_state = track_failure([one, zero])
    assert track_failure([zero, one]) == (worst, per_state)
    assert worst == per_state[0] > per_state[1]
    with pytest.raises(MeasurementError):
        track_failure([one, one])


def test_monitor_fit_adds_the_offset_to_the_spread():
    times = np.exp(np.log(50e-6) + np.array([-0.2, -0.1, 0.0, 0.1, 0.2]))
    alone = fit_monitors(times, np.zeros(5), 10e-3)
    assert alone.median == pytest.approx(50e-6, rel=1e-12)
    assert alone.sigma == pytest.approx(np.std(np.log(times), ddof=1), rel=1e-12)
    # 10 per volt at 10 mV adds 0.01 to the variance
    widened = fit_monitors(times, np.full(5, 10.0), 10e-3)
    assert widened.sigma**2 == pytest.approx(alone.sigma**2 + 0.01, rel=1e-12)


@pytest.mark.parametrize("times, sensitivity", [
    ([50e-6], [0.0]),
    ([50e-6, np.nan], [0.0, 0.0]),
    ([50e-6, 0.0], [0.0, 0.0]),
    ([50e-6, 60e-6], [0.0]),
])
def test_monitor_fit_refuses_bad_inputs(times, sensitivity):
    with pytest.raises(MeasurementError):
        fit_monitors(times, sensitivity, 8e-3)


def monitor_case(tau_one, tau_zero, start_one=SUPPLY):
    """Monitors on known lines at 60 mV, decaying from the rails with their own time constants."""
    slope = np.full((COLUMNS, READ_ROWS), -1.0)
    level = np.full((COLUMNS, READ_ROWS), 0.8)
    level[:, 16] = 0.7 + 0.02 * np.arange(COLUMNS)
    found, _ = line_levels(0.06, slope, 0.06 - slope * level)
    time = HOLD_RECORD_START + np.linspace(0, 4e-3, 20001)
    elapsed = time - time[0]
    ones, zeros = {"time": time}, {"time": time}
    for column in range(COLUMNS):
        ones[node_name(column, 16)] = start_one * np.exp(-elapsed / tau_one[column])
        zeros[node_name(column, 17)] = SUPPLY * (1 - np.exp(-elapsed / tau_zero[column]))
    return found, level, raw_file(zeros), raw_file(ones)


def test_monitor_trips_at_known_times():
    tau_one = 100e-6 * (1 + 0.1 * np.arange(COLUMNS))
    tau_zero = 500e-6 * (1 + 0.05 * np.arange(COLUMNS))
    found, level, zeros, ones = monitor_case(tau_one, tau_zero)
    monitors = bench.monitor_trips(found, zeros, ones, 1) + bench.monitor_trips(found, zeros, ones, 0)
    trips = {(monitor["state"], monitor["column"]): monitor for monitor in monitors}
    assert len(trips) == 2 * COLUMNS
    for column in range(COLUMNS):
        one = tau_one[column] * np.log(SUPPLY / level[column, 16])
        zero = tau_zero[column] * np.log(SUPPLY / (SUPPLY - level[column, 17]))
        assert trips[(1, column)]["trip_s"] == pytest.approx(one, rel=1e-4)
        assert trips[(0, column)]["trip_s"] == pytest.approx(zero, rel=1e-4)
        assert trips[(1, column)]["sensitivity_per_v"] > 0 > trips[(0, column)]["sensitivity_per_v"]


def test_monitor_written_past_its_level_or_without_one_leaves_no_model():
    taus = np.full(COLUMNS, 100e-6), np.full(COLUMNS, 500e-6)
    found, _, zeros, ones = monitor_case(*taus, start_one=0.5)
    with pytest.raises(MeasurementError, match="past its level"):
        bench.monitor_trips(found, zeros, ones, 1)
    assert len(bench.monitor_trips(found, zeros, ones, 0)) == COLUMNS
    found, _, zeros, ones = monitor_case(*taus)
    found.failed[3, 17] = True
    with pytest.raises(MeasurementError, match="no level"):
        bench.monitor_trips(found, zeros, ones, 0)
    found, _, zeros, ones = monitor_case(np.full(COLUMNS, 100e-6), np.full(COLUMNS, 100e-3))
    with pytest.raises(MeasurementError, match="never reached"):
        bench.monitor_trips(found, zeros, ones, 0)


def test_track_bfp_is_printed_only_with_both_states(capsys):
    cells = fixed_model([0.0])
    one = TrackState.at_constants(1, cells, Monitors(np.log(40e-6), 0.1, 8))
    zero = TrackState.at_constants(0, cells, Monitors(np.log(20e-6), 0.1, 8))
    bench.print_track({1: one, 0: zero})
    printed = capsys.readouterr().out
    assert f"track_bfp = {zero.bit_failure():.6e}" in printed
    bench.print_track({1: one, 0: "the monitor M0 of column 2 never reached its level within the hold"})
    printed = capsys.readouterr().out
    assert "track_bfp_one = " in printed and "track_bfp = " not in printed and "track_bfp_zero" not in printed
    assert "no track_bfp: the monitor M0 of column 2 never reached" in printed


def test_each_state_is_fitted_to_its_own_times():
    generator = np.random.default_rng(5)
    one = np.exp(generator.normal(np.log(500e-6), 0.3, COLUMNS * ROWS))
    zero = np.exp(generator.normal(np.log(2e-3), 0.4, COLUMNS * ROWS))
    cells = synthetic_cells(one, np.zeros(len(one), dtype=bool))
    for cell, zero_s, one_s in zip(cells, zero, one):
        cell.update(zero_s=zero_s, one_s=one_s, zero_censored=False, one_censored=False,
                    zero_sensitivity_per_v=-1.0, one_sensitivity_per_v=2.0)
    cells[7] = bench.failed_cell(0, 7)
    offset = Offset(-0.035, 8e-3)
    for state, times, k in ((0, zero, -1.0), (1, one, 2.0)):
        model = bench.fit_state(cells, state, offset)
        alone = fit_log_normal(np.delete(times, 7))
        assert model.retention.mu == pytest.approx(alone.mu, abs=1e-12)
        assert model.retention.sigma == pytest.approx(alone.sigma, rel=1e-12)
        assert model.failed == pytest.approx(1 / 128) and np.all(model.sensitivity == k)
