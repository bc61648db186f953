"""Every cell's decision level, found by reading the eight columns.

The search is the retention bench's, run on (column, row) arrays. A read gives a
cell's bit and its margin, RBL less the sampled reference as SAE rises. Each
column's amplifier decides all of its reads against one threshold in that margin,
which lies between the largest margin read as a 1 and the smallest read as a 0.
Each cell keeps the highest node level read as a 0 and the lowest read as a 1, and
the line through those two reads gives its margin against node level.
"""

from dataclasses import dataclass

import numpy as np

from measure import MeasurementError
from model.array import COLUMNS, ROWS, judge_reads, run_deck, read_names, cell_names

FIRST_TRIAL = (0.55, 0.65)
FIRST_THRESHOLD = 0.08
DITHER = 15e-3
REACH = 6e-3
ONE_SIDED_REACH = 25e-3
STEPS = 4
OVERLAP = 5e-3
DRIFT_LIMIT = 0.1


@dataclass
class Levels:
    """Result of the search: a bracket and its two margins for every cell, a threshold bracket a column."""

    low: np.ndarray
    high: np.ndarray
    margin_low: np.ndarray
    margin_high: np.ndarray
    threshold_low: np.ndarray
    threshold_high: np.ndarray
    steps: int

    @property
    def threshold(self):
        return (self.threshold_low + self.threshold_high) / 2

    @property
    def margin_slope(self):
        """Margin against node level, V/V, from each cell's two bracket reads (negative)."""
        return (self.margin_high - self.margin_low) / (self.high - self.low)

    def level(self, threshold):
        """Node level at which each cell's margin meets a threshold, on the line through its bracket."""
        threshold = np.broadcast_to(np.asarray(threshold, dtype=float), self.low.shape)
        return self.low + (self.margin_low - threshold) / -self.margin_slope


def search(setup, supply):
    parity = np.arange(ROWS) % 2
    trial = np.tile(np.where(parity == 0, FIRST_TRIAL[0], FIRST_TRIAL[1]), (COLUMNS, 1))
    dither = np.tile(np.where(parity == 0, DITHER, -DITHER), (COLUMNS, 1))

    low = np.full((COLUMNS, ROWS), 0.25 * supply)
    high = np.full((COLUMNS, ROWS), 0.95 * supply)
    margin_low = np.zeros((COLUMNS, ROWS))
    margin_high = np.zeros((COLUMNS, ROWS))
    read_low = np.zeros((COLUMNS, ROWS))
    read_high = np.zeros((COLUMNS, ROWS))
    threshold_low = np.full(COLUMNS, -10.0)
    threshold_high = np.full(COLUMNS, 10.0)
    slope = np.ones(COLUMNS)
    start = trial * supply

    for step in range(1, STEPS + 1):
        raw = run_deck(
            setup, f"search{step}", {"searching": 1}, start,
            "tran 0.1n 197n 0 0.5n", cell_names() + read_names(),
        )
        reads = judge_reads(raw)
        bit, node, margin = reads.bit, reads.node, reads.margin
        drift = node - start

        # A node that runs 100 mV before its read (normal cells drift about 10 mV)
        # leaks too fast to have a level, so the search stops there.
        if np.abs(drift).max() > DRIFT_LIMIT:
            column, row = np.unravel_index(np.abs(drift).argmax(), drift.shape)
            raise MeasurementError(
                f"search step {step}: column {column} row {row} moved {drift[column, row] * 1e3:.0f} mV "
                "before its read, so its node leaks too fast for a decision level"
            )

        # brackets and thresholds over every read so far
        high = np.where(bit == 1, node, high)
        margin_high = np.where(bit == 1, margin, margin_high)
        read_high = np.where(bit == 1, 1, read_high)
        low = np.where(bit == 0, node, low)
        margin_low = np.where(bit == 0, margin, margin_low)
        read_low = np.where(bit == 0, 1, read_low)
        threshold_low = np.maximum(threshold_low, np.where(bit == 1, margin, -10).max(axis=1))
        threshold_high = np.minimum(threshold_high, np.where(bit == 0, margin, 10).min(axis=1))
        # An amplifier's threshold moves by a few millivolts from read to read with
        # its history (2.9 mV seen at tt), so close reads can land on either side.
        if np.any(threshold_low > threshold_high + OVERLAP):
            raise MeasurementError(f"search step {step}: a column read a 1 well above a 0 in margin")
        threshold = (threshold_low + threshold_high) / 2
        if step == 1:
            threshold = np.minimum(np.maximum(FIRST_THRESHOLD, threshold_low), threshold_high)
            even, odd = parity == 0, parity == 1
            slope = (margin[:, even].mean(axis=1) - margin[:, odd].mean(axis=1)) / (
                node[:, odd].mean(axis=1) - node[:, even].mean(axis=1)
            )
            slope = np.clip(slope, 0.5, 3)
        width = high - low
        theta = threshold[:, None]
        column_slope = slope[:, None]

        # estimate, then the next trial
        both = (read_low * read_high * (margin_low > margin_high)).astype(bool)
        only_low = (read_low == 1) & (read_high == 0)
        only_high = (read_high == 1) & (read_low == 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            secant = low + (margin_low - theta) / np.where(both, margin_low - margin_high, 1) * width
        estimate = np.where(both, secant, (low + high) / 2)
        estimate = np.where(only_low, low + (margin_low - theta) / column_slope, estimate)
        estimate = np.where(only_high, high + (margin_high - theta) / column_slope, estimate)
        if step >= 3 and np.all(read_low * read_high == 1):
            break
        side = np.where(high - estimate > estimate - low, 1, -1)
        reach = np.where(only_low | only_high, ONE_SIDED_REACH, REACH)
        target = estimate + (reach * side if step >= 2 else dither)
        guard = width / 8 - (width / 16 if step == 1 else 0)
        target = np.minimum(np.maximum(target, low + guard), high - guard)
        start = target - drift

    one_sided = np.argwhere(read_low * read_high == 0)
    if len(one_sided):
        cells = ", ".join(f"column {c} row {r}" for c, r in one_sided)
        raise MeasurementError(f"no decision level for {cells}: read on one side only")
    if np.any(margin_low <= margin_high):
        raise MeasurementError("a cell's margin does not fall with its node level")
    return Levels(low, high, margin_low, margin_high, threshold_low, threshold_high, step)
