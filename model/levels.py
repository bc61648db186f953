"""Every cell's decision level, found by reading the eight columns.

The search is the retention bench's, run on (column, row) arrays. A read gives a
cell's bit and its margin, RBL less the sampled reference as SAE rises. Each
column's amplifier decides all of its reads against one threshold in that margin,
which lies between the largest margin read as a 1 and the smallest read as a 0.
Each cell keeps the highest node level read as a 0 and the lowest read as a 1, and
the line through those two reads gives its margin against node level. A cell that
runs away before its read, reads on one side only or whose margin does not fall with
its node over a bracket wider than OVERLAP has no level and is marked failed, and the
search goes on with the others.
The monitors, read after the array, are placed on the same lines but take no part in
a column's threshold or slope, so the array's levels are those of the array alone.
"""

from dataclasses import dataclass

import numpy as np

from measure import MeasurementError
from model.array import (
    COLUMNS, CYCLE, FIRST_EDGE, READ_ROWS, ROWS, cell_names, judge_reads, monitor_names, read_names, run_deck,
)

FIRST_TRIAL = (0.55, 0.65)
FIRST_THRESHOLD = 0.08
DITHER = 15e-3
REACH = 6e-3
ONE_SIDED_REACH = 25e-3
STEPS = 4
OVERLAP = 10e-3
DRIFT_LIMIT = 0.1


@dataclass
class Levels:
    """Result of the search: a bracket and its two margins for every cell, a threshold bracket a column,
    the cells that failed and how far each node moved before its first read."""

    low: np.ndarray
    high: np.ndarray
    margin_low: np.ndarray
    margin_high: np.ndarray
    threshold_low: np.ndarray
    threshold_high: np.ndarray
    steps: int
    failed: np.ndarray
    drift: np.ndarray

    @property
    def threshold(self):
        """Middle of each column's threshold bracket, nan for a column whose cells all failed."""
        return (self.threshold_low + self.threshold_high) / 2

    @property
    def margin_slope(self):
        """Margin against node level, V/V, from each cell's two bracket reads (negative); nan if failed."""
        with np.errstate(divide="ignore", invalid="ignore"):
            slope = (self.margin_high - self.margin_low) / (self.high - self.low)
        return np.where(self.failed, np.nan, slope)

    def level(self, threshold):
        """Node level at which each cell's margin meets a threshold, on the line through its bracket; nan if failed."""
        threshold = np.broadcast_to(np.asarray(threshold, dtype=float), self.low.shape)
        with np.errstate(divide="ignore", invalid="ignore"):
            level = self.low + (self.margin_low - threshold) / -self.margin_slope
        return np.where(self.failed, np.nan, level)


def search(setup, supply, rows=READ_ROWS):
    """Levels of the rows that a search step reads, the array's sixteen and then the monitors."""
    parity = np.arange(rows) % 2
    array = np.arange(rows) < ROWS
    trial = np.tile(np.where(parity == 0, FIRST_TRIAL[0], FIRST_TRIAL[1]), (COLUMNS, 1))
    dither = np.tile(np.where(parity == 0, DITHER, -DITHER), (COLUMNS, 1))

    low = np.full((COLUMNS, rows), 0.25 * supply)
    high = np.full((COLUMNS, rows), 0.95 * supply)
    margin_low = np.zeros((COLUMNS, rows))
    margin_high = np.zeros((COLUMNS, rows))
    read_low = np.zeros((COLUMNS, rows))
    read_high = np.zeros((COLUMNS, rows))
    threshold_low = np.full(COLUMNS, -10.0)
    threshold_high = np.full(COLUMNS, 10.0)
    slope = np.ones(COLUMNS)
    failed = np.zeros((COLUMNS, rows), dtype=bool)
    start = trial * supply
    vectors = cell_names() + (monitor_names() if rows > ROWS else []) + read_names()

    for step in range(1, STEPS + 1):
        raw = run_deck(
            setup, f"search{step}", {"searching": 1}, start,
            f"tran 0.1n {(FIRST_EDGE + CYCLE * rows) * 1e9:.6g}n 0 0.5n", vectors,
        )
        reads = judge_reads(raw, rows=rows)
        if step == 1:
            first_drift = reads.node - start
        failed, low, high, margin_low, margin_high, read_low, read_high, threshold_low, threshold_high = take_reads(
            reads, start, failed, low, high, margin_low, margin_high, read_low, read_high,
            threshold_low, threshold_high, step, array)
        if failed[:, array].all():
            break
        bit, node, margin = reads.bit, reads.node, reads.margin
        drift = node - start
        good = ~failed

        threshold = (threshold_low + threshold_high) / 2
        if step == 1:
            threshold = np.minimum(np.maximum(FIRST_THRESHOLD, threshold_low), threshold_high)
            slope = np.array([first_slope(margin[c], node[c], parity, good[c] & array) for c in range(COLUMNS)])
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
        if step >= 3 and np.all((read_low * read_high == 1) | failed):
            break
        side = np.where(high - estimate > estimate - low, 1, -1)
        reach = np.where(only_low | only_high, ONE_SIDED_REACH, REACH)
        target = estimate + (reach * side if step >= 2 else dither)
        guard = width / 8 - (width / 16 if step == 1 else 0)
        target = np.minimum(np.maximum(target, low + guard), high - guard)
        start = np.where(failed, start, target - drift)

    margin_low, margin_high = crossed_to_middle(low, high, margin_low, margin_high, read_low * read_high == 1,
                                                (threshold_low + threshold_high) / 2, slope)
    # no level: read on one side only, or a margin that does not fall with the node
    failed = failed | (read_low * read_high == 0) | (margin_low <= margin_high)
    no_cell = failed[:, array].all(axis=1)
    threshold_low = np.where(no_cell, np.nan, threshold_low)
    threshold_high = np.where(no_cell, np.nan, threshold_high)
    for column, row in np.argwhere(failed):
        print(f"search: column {column} row {row} failed, no decision level")
    return Levels(low, high, margin_low, margin_high, threshold_low, threshold_high, step, failed, first_drift)


def crossed_to_middle(low, high, margin_low, margin_high, both, threshold, slope):
    """Bracket margins with a cell whose crossed close bracket is moved onto its column's slope.

    Two bracket reads closer than the amplifier's scatter from read to read can show
    their margins the wrong way round (at ff_hot and 1.4 V a 2.5 mV bracket whose 0 read
    0.9 mV below its 1). The level is then known to within the bracket, so the cell's
    two margins are put on its column's slope through the bracket's middle at the
    column's threshold. A crossed bracket wider than OVERLAP is left as it is and fails.
    """
    close = both & (margin_low <= margin_high) & (high - low <= OVERLAP)
    middle, theta, slope = (low + high) / 2, np.asarray(threshold)[:, None], np.asarray(slope)[:, None]
    return (np.where(close, theta + slope * (middle - low), margin_low),
            np.where(close, theta - slope * (high - middle), margin_high))


def take_reads(reads, start, failed, low, high, margin_low, margin_high, read_low, read_high,
               threshold_low, threshold_high, step, array=None):
    """Fold one step's reads into the brackets; a node that runs away before its read fails."""
    bit, node, margin = reads.bit, reads.node, reads.margin

    # A node that moves 100 mV before its read (normal cells drift about 10 mV)
    # leaks too fast to have a level, so the cell fails and its reads are dropped.
    failed = failed | (np.abs(node - start) > DRIFT_LIMIT)
    one = (bit == 1) & ~failed
    zero = (bit == 0) & ~failed

    # brackets and thresholds over every read so far
    high = np.where(one, node, high)
    margin_high = np.where(one, margin, margin_high)
    read_high = np.where(one, 1, read_high)
    low = np.where(zero, node, low)
    margin_low = np.where(zero, margin, margin_low)
    read_low = np.where(zero, 1, read_low)
    array = np.ones(bit.shape[1], dtype=bool) if array is None else array
    threshold_low = np.maximum(threshold_low, np.where(one & array, margin, -10).max(axis=1))
    threshold_high = np.minimum(threshold_high, np.where(zero & array, margin, 10).min(axis=1))
    # An amplifier's threshold moves by a few millivolts from read to read with
    # its history (2.9 mV seen at tt, 8.7 mV over a search at ff_hot and 1.4 V
    # with the monitors on RBL), so close reads can land on either side.
    if np.any(threshold_low > threshold_high + OVERLAP):
        raise MeasurementError(f"search step {step}: a column read a 1 well above a 0 in margin")
    return failed, low, high, margin_low, margin_high, read_low, read_high, threshold_low, threshold_high


def first_slope(margin, node, parity, good):
    """A column's margin slope from the first step's two trial levels, over its good cells."""
    even, odd = good & (parity == 0), good & (parity == 1)
    if not (even.any() and odd.any()):
        return 1.0
    slope = (margin[even].mean() - margin[odd].mean()) / (node[odd].mean() - node[even].mean())
    return float(np.clip(slope, 0.5, 3))
