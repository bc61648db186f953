"""Command benches of the retention model: `model` at its corner and `check` against transistors.

Run through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD.
"""

import argparse
import csv
import os
import re
import subprocess
import sys

import numpy as np
from scipy import stats

from measure import MeasurementError
from measure.rawfile import read_raw
from measure.waveform import first_crossing
from model.array import (
    COLUMNS, CYCLE, HOLD_RECORD_START, ROOT, ROWS, SAMPLE_AFTER, Setup, cell_name, cell_names, index_before, run_deck,
)
from model.failure import Model, Offset
from model.fit import fit_log_normal
from model.levels import search

OFFSET_DECK = ROOT / "benches" / "sense_offset.sp"
REFRESH_INTERVAL = 5e-6
CURVE_INTERVALS = np.logspace(-6, -2, 81)
HOLD = {"model": 4e-3, "check": 8e-3}

# transistor median: reads steered by the fail count, up to eight of them
CHECK_RUNS = 8
CHECK_WIDEST_STEP = 1.4
CHECK_RESOLUTION = 1.06
CHECK_NUDGE = 1.02


def amplifier_offsets(setup):
    """Mean and spread of the sixteen amplifiers of the offset bench, simulated here."""
    body = OFFSET_DECK.read_text().splitlines()
    body = [line.replace(".include vref.spice", f".include {ROOT / 'benches' / 'vref.spice'}") for line in body[1:]]
    deck = setup.folder / "offset.sp"
    deck.write_text("\n".join(
        ["* sixteen sense amplifiers on one reference bus", f".include {setup.header}",
         f".include {setup.netlist}", ".control", "set num_threads=1", ".endc"] + body) + "\n")
    log = setup.folder / "offset.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    values = {}
    for name in ("offset_mean_mv", "offset_spread_mv"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if result.returncode != 0 or len(found) != 1:
            raise MeasurementError(f"the offset run gave no single {name}; see {log.name}")
        values[name] = float(found[0])
    return Offset(values["offset_mean_mv"] * 1e-3, values["offset_spread_mv"] * 1e-3)


def hold_run(setup, name, wbl_hold, supply, hold):
    """Write every row, then hold with every WBL at wbl_hold; the written node starts at the other rail."""
    written = 1 - wbl_hold
    starts = np.full((COLUMNS, ROWS), (1 - written) * supply)
    return run_deck(setup, name, {"searching": 0, "wbl_hold": wbl_hold}, starts,
                    f"tran 1u {hold + HOLD_RECORD_START:.8g} {HOLD_RECORD_START:.8g} 10u", cell_names())


def crossing_and_slope(time, voltage, level, direction):
    """First crossing of a level after the record starts, and dV/dt there; None if it holds."""
    crossing = first_crossing(time, voltage, level, direction)
    if crossing is None:
        return None, None
    k = min(max(int(np.searchsorted(time, crossing)), 1), len(time) - 1)
    rate = (voltage[k] - voltage[k - 1]) / (time[k] - time[k - 1])
    return crossing - time[0], rate


def cell_retention(levels, zeros, ones, offset):
    """Zero-offset retention and sensitivity of every cell at its weaker state.

    The columns' thresholds hold their amplifiers' offsets, so the threshold of an
    amplifier with no offset is their mean less the sixteen amplifiers' mean offset.
    The fail level moves along each cell's margin line, d(level)/dv = 1/slope, and
    the decay turns that into time, d(ln t)/dv = 1 / (slope * t * dV/dt).
    """
    threshold = levels.threshold.mean() - offset.mean
    level = levels.level(threshold)
    rows = []
    for column in range(COLUMNS):
        for row in range(ROWS):
            name = cell_name(column, row)
            states = []
            for state, raw, direction in ((0, zeros, "rising"), (1, ones, "falling")):
                time, voltage = raw.vector("time"), raw.vector(name)
                held_side = voltage[0] < level[column, row] if direction == "rising" else voltage[0] > level[column, row]
                if not held_side:
                    raise MeasurementError(f"{name} starts its {state} hold past its level")
                seconds, rate = crossing_and_slope(time, voltage, level[column, row], direction)
                length = time[-1] - time[0]
                states.append((state, length if seconds is None else seconds, seconds is None, rate))
            state, seconds, censored, rate = min(states, key=lambda item: (item[1], item[0]))
            sensitivity = np.nan if censored else 1 / (levels.margin_slope[column, row] * seconds * rate)
            rows.append({"column": column, "row": row, "level_v": level[column, row], "state": state,
                         "retention_s": seconds, "censored": censored, "sensitivity_per_v": sensitivity,
                         "zero_s": states[0][1], "one_s": states[1][1]})
    return rows


def build_model(setup, supply, hold):
    offset = amplifier_offsets(setup)
    levels = search(setup, supply)
    zeros = hold_run(setup, "hold_vdd", 1, supply, hold)
    ones = hold_run(setup, "hold_gnd", 0, supply, hold)
    cells = cell_retention(levels, zeros, ones, offset)
    times = np.array([cell["retention_s"] for cell in cells])
    censored = np.array([cell["censored"] for cell in cells])
    retention = fit_log_normal(times, censored)
    sensitivity = np.array([cell["sensitivity_per_v"] for cell in cells if not cell["censored"]])
    model = Model(retention, offset, sensitivity)

    with open(setup.folder / "cells.csv", "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=list(cells[0]))
        writer.writeheader()
        writer.writerows(cells)
    with open(setup.folder / "curve.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["interval_s", "bit_failure", "macro_failure"])
        for interval, bit, macro in zip(CURVE_INTERVALS, model.bit_failure(CURVE_INTERVALS),
                                        model.macro_failure(CURVE_INTERVALS)):
            writer.writerow([f"{interval:.6e}", f"{bit:.6e}", f"{macro:.6e}"])

    print(f"cells = {len(cells)}")
    print(f"cells_censored = {retention.censored}")
    print(f"cells_weaker_one = {sum(cell['state'] == 1 for cell in cells)}")
    print(f"fit_median_us = {retention.median * 1e6:.6g}")
    print(f"fit_sigma_ln = {retention.sigma:.6g}")
    print(f"offset_mean_mv = {offset.mean * 1e3:.6g}")
    print(f"offset_sigma_mv = {offset.sigma * 1e3:.6g}")
    print(f"sensitivity_median_per_v = {np.median(sensitivity):.6g}")
    print(f"threshold_mean_mv = {levels.threshold.mean() * 1e3:.6g}")
    print(f"level_lowest_v = {min(cell['level_v'] for cell in cells):.6g}")
    print(f"level_highest_v = {max(cell['level_v'] for cell in cells):.6g}")
    print(f"shortest_cell_us = {times.min() * 1e6:.6g}")
    return model, cells


def failed_reads(setup, hold, supply, run):
    """Cells whose written 1 reads as 0 after a hold, each read by its own column's amplifier."""
    read_start = HOLD_RECORD_START + hold
    starts = np.zeros((COLUMNS, ROWS))
    raw = run_deck(setup, f"check{run}", {"searching": 0, "wbl_hold": 0, "reading": 1,
                                           "read_start": f"{read_start:.9g}"}, starts,
                   f"tran 1u {read_start + 200e-9:.9g} {read_start - 5e-9:.9g} 10u",
                   ["v(vdd)", "v(sae)"] + [f"v(out{column})" for column in range(COLUMNS)])
    time = raw.vector("time")
    half = supply / 2
    failed = 0
    for row in range(ROWS):
        at = index_before(time, read_start + CYCLE * row + SAMPLE_AFTER)
        for column in range(COLUMNS):
            output = raw.vector(f"v(out{column})")[at]
            if abs(output - half) < 0.3 * supply:
                raise MeasurementError(f"check{run}: output of column {column} between the rails at row {row}")
            failed += int(output < half)
    return failed


def transistor_median(setup, supply, guess, spread):
    """Hold time at which half of the 128 written 1s read as 0.

    The first read is at the model's median. Each later hold comes from the fail
    count so far, through the model's spread of ln t, until two reads bracket half
    the cells within 6% in t. The median is then interpolated in ln t.
    """
    cells = COLUMNS * ROWS
    half_count = cells / 2
    low = high = None
    hold = guess
    for run in range(1, CHECK_RUNS + 1):
        failed = failed_reads(setup, hold, supply, run)
        print(f"check run {run}: hold {hold * 1e6:.1f} us, {failed} of {cells} read wrong")
        if failed >= half_count:
            high = (hold, failed) if high is None or hold < high[0] else high
        else:
            low = (hold, failed) if low is None or hold > low[0] else low
        if low and high and high[0] / low[0] <= CHECK_RESOLUTION:
            break

        # next hold: where the normal through this count puts half the cells
        share = min(max(failed, 0.5), cells - 0.5) / cells
        estimate = hold * np.exp(-spread * stats.norm.ppf(share))
        estimate = min(max(estimate, hold / CHECK_WIDEST_STEP), hold * CHECK_WIDEST_STEP)
        if low and high:
            # nudge past the estimate towards the wider side, so the next read narrows the bracket
            estimate = min(max(estimate, low[0] * CHECK_NUDGE), high[0] / CHECK_NUDGE)
        else:
            estimate = estimate / CHECK_NUDGE if failed >= half_count else estimate * CHECK_NUDGE
        hold = estimate
    if not (low and high):
        raise MeasurementError(f"{CHECK_RUNS} reads did not bracket the transistor median")
    share = (half_count - low[1]) / (high[1] - low[1])
    median = float(np.exp(np.log(low[0]) + share * (np.log(high[0]) - np.log(low[0]))))
    print(f"transistor bracket = {low[0] * 1e6:.2f} to {high[0] * 1e6:.2f} us")
    return median


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("model", "check"))
    arguments = parser.parse_args(argv)
    setup = Setup.from_environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        model, cells = build_model(setup, supply, HOLD[arguments.mode])
        if arguments.mode == "model":
            print(f"bfp = {model.bit_failure(REFRESH_INTERVAL)[0]:.6e}")
            print(f"bfp_macro = {model.macro_failure(REFRESH_INTERVAL)[0]:.6e}")
            print(f"log10_bfp = {model.log_bit_failure(REFRESH_INTERVAL)[0] / np.log(10):.6g}")
        else:
            predicted = model.median()
            measured = transistor_median(setup, supply, predicted, model.retention.sigma)
            zeros_early = sum(cell["zero_s"] < measured for cell in cells)
            print(f"model_median_us = {predicted * 1e6:.6g}")
            print(f"transistor_median_us = {measured * 1e6:.6g}")
            print(f"zeros_before_median = {zeros_early}")
            print(f"median_error_pct = {abs(predicted - measured) / measured * 100:.6g}")
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
