"""Command benches of the retention model: `model` at its corner and `check` against transistors.

Run through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from dataclasses import replace

import numpy as np
from scipy import stats

from measure import MeasurementError
from measure.waveform import first_crossing
from model.array import (
    COLUMNS, CYCLE, HOLD_RECORD_START, MONITOR_ONE, MONITOR_ZERO, READ_ROWS, ROOT, ROWS, SAE_WINDOW, SAMPLE_AFTER,
    Setup, cell_name, cell_names, index_before, monitor_names, node_name, run_deck,
)
from model.failure import Model, Offset
from model.fit import FEWEST_CELLS, fit_log_normal
from model.levels import search
from model.track import TrackState, fit_monitors, track_failure

OFFSET_DECK = ROOT / "benches" / "sense_offset.sp"
REFRESH_INTERVAL = 5e-6
CURVE_INTERVALS = np.logspace(-6, -2, 81)
HOLD = {"model": 4e-3, "check": 8e-3}
CELL_FIELDS = ["column", "row", "level_v", "state", "retention_s", "censored", "sensitivity_per_v", "zero_s", "one_s"]
MONITOR_FIELDS = ["column", "row", "state", "level_v", "trip_s", "sensitivity_per_v"]

# transistor median: reads steered by the fail count, up to eight of them
CHECK_RUNS = 8
CHECK_WIDEST_STEP = 1.4
CHECK_RESOLUTION = 1.10
CHECK_NUDGE = 1.02

# The check reads cells of another draw: the header's seed moved by this much.
CHECK_SEED_OFFSET = 100000
QUANTILE = 0.05


def parse_offsets(text, returncode, log_name):
    """Mean and spread of the offset bench's amplifiers, V, from its log."""
    values = {}
    for name in ("offset_mean_mv", "offset_spread_mv"):
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if returncode != 0 or len(found) != 1:
            raise MeasurementError(f"the offset run gave no single {name}; see {log_name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasurementError(f"the offset run's {name} is {found[0]!r}, not a number; see {log_name}") from None
        if not np.isfinite(values[name]):
            raise MeasurementError(f"the offset run's {name} is {found[0]}; see {log_name}")
    return Offset(values["offset_mean_mv"] * 1e-3, values["offset_spread_mv"] * 1e-3)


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
    return parse_offsets(log.read_text(errors="replace"), result.returncode, log.name)


def other_draw(setup):
    """A copy of the header with its seed moved, so that the cells read are another draw."""
    text = setup.header.read_text()
    pattern = re.compile(r"^(\.options?\s+(?:\S+\s+)*?seed\s*=\s*)(\d+)", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{setup.header.name} sets no single seed, so there is no other draw to read")
    seed = int(found[0][1]) + CHECK_SEED_OFFSET
    path = setup.folder / "header_other_draw.spice"
    path.write_text(pattern.sub(lambda match: f"{match.group(1)}{seed}", text))
    print(f"check cells drawn with seed {seed} in place of {found[0][1]}")
    return path


def hold_run(setup, name, wbl_hold, supply, hold):
    """Write every row, then hold with every WBL at wbl_hold; the written node starts at the other rail."""
    written = 1 - wbl_hold
    starts = np.full((COLUMNS, READ_ROWS), (1 - written) * supply)
    return run_deck(setup, name, {"searching": 0, "wbl_hold": wbl_hold}, starts,
                    f"tran 1u {hold + HOLD_RECORD_START:.8g} {HOLD_RECORD_START:.8g} 10u",
                    cell_names() + monitor_names())


def crossing_and_slope(time, voltage, level, direction):
    """First crossing of a level after the record starts, and dV/dt there; None if it holds."""
    crossing = first_crossing(time, voltage, level, direction)
    if crossing is None:
        return None, None
    k = min(max(int(np.searchsorted(time, crossing)), 1), len(time) - 1)
    rate = (voltage[k] - voltage[k - 1]) / (time[k] - time[k - 1])
    return crossing - time[0], rate


def failed_cell(column, row):
    return {"column": column, "row": row, "level_v": np.nan, "state": 1, "retention_s": 0.0, "censored": False,
            "sensitivity_per_v": np.nan, "zero_s": 0.0, "one_s": 0.0, "failed": True}


def cell_retention(levels, zeros, ones):
    """Retention at the columns' mean threshold and sensitivity of every cell at its weaker state.

    Each column's threshold holds its own drawn amplifier's offset, so the reference is the
    mean over the columns, and the model adds the offset spread about it. The fail level
    moves along each cell's margin line, d(level)/dv = 1/slope, and the decay turns that into
    time, d(ln t)/dv = 1 / (slope * t * dV/dt). A cell with no level, or past its level when
    a hold starts, has failed (retention 0).
    """
    level = levels.level(np.nanmean(levels.threshold))
    slope = levels.margin_slope
    rows = []
    for column in range(COLUMNS):
        for row in range(ROWS):
            name = cell_name(column, row)
            states = None if levels.failed[column, row] else held_states(name, level[column, row], zeros, ones)
            if states is None:
                rows.append(failed_cell(column, row))
                continue
            by_state = {}
            for state, seconds, censored, rate in states:
                sensitivity = np.nan if censored else 1 / (slope[column, row] * seconds * rate)
                by_state[state] = (seconds, censored, sensitivity)
            state = min(by_state, key=lambda item: (by_state[item][0], item))
            seconds, censored, sensitivity = by_state[state]
            rows.append({"column": column, "row": row, "level_v": level[column, row], "state": state,
                         "retention_s": seconds, "censored": censored, "sensitivity_per_v": sensitivity,
                         "zero_s": by_state[0][0], "one_s": by_state[1][0], "failed": False,
                         "zero_censored": by_state[0][1], "one_censored": by_state[1][1],
                         "zero_sensitivity_per_v": by_state[0][2], "one_sensitivity_per_v": by_state[1][2]})
    return rows


def monitor_trips(levels, zeros, ones, state):
    """Each column's monitor of one state, M1 timed in the hold with WBL at ground and M0 in the
    hold with WBL at vdd, to its own level at the columns' mean threshold, with its sensitivity
    as for a cell."""
    level = levels.level(np.nanmean(levels.threshold))
    slope = levels.margin_slope
    row, raw, direction = (MONITOR_ONE, ones, "falling") if state else (MONITOR_ZERO, zeros, "rising")
    monitors = []
    for column in range(COLUMNS):
        name = f"monitor M{state} of column {column}"
        if levels.failed[column, row]:
            raise MeasurementError(f"the search found no level for the {name}")
        time, voltage = raw.vector("time"), raw.vector(node_name(column, row))
        held = voltage[0] < level[column, row] if direction == "rising" else voltage[0] > level[column, row]
        if not held:
            raise MeasurementError(f"the {name} starts its hold at {voltage[0]:.4g} V, past its level of "
                                   f"{level[column, row]:.4g} V")
        seconds, rate = crossing_and_slope(time, voltage, level[column, row], direction)
        if seconds is None:
            raise MeasurementError(f"the {name} never reached its level within the hold")
        monitors.append({"column": column, "row": row, "state": state, "level_v": level[column, row],
                         "trip_s": seconds, "sensitivity_per_v": 1 / (slope[column, row] * seconds * rate)})
    return monitors


def fit_state(cells, state, offset):
    """The static model fitted to one state of the cells, with the same failed fraction."""
    word = "one" if state else "zero"
    share = float(np.mean([cell["failed"] for cell in cells]))
    fitted = [cell for cell in cells if not cell["failed"]]
    times = np.array([cell[f"{word}_s"] for cell in fitted])
    censored = np.array([cell[f"{word}_censored"] for cell in fitted])
    retention = fit_log_normal(times, censored)
    sensitivity = np.array([cell[f"{word}_sensitivity_per_v"] for cell in fitted if not cell[f"{word}_censored"]])
    return Model(retention, offset.sigma, sensitivity, share)


def track_states(setup, levels, zeros, ones, cells, offset):
    """Each state of the tracking mode from its cells and its eight monitors, or the reason there is none."""
    states = {}
    for state in (1, 0):
        try:
            monitors = monitor_trips(levels, zeros, ones, state)
            write_table(setup.folder / f"monitors_{state}.csv", MONITOR_FIELDS, monitors)
            fitted = fit_monitors([monitor["trip_s"] for monitor in monitors],
                                  [monitor["sensitivity_per_v"] for monitor in monitors], offset.sigma)
            states[state] = TrackState.at_constants(state, fit_state(cells, state, offset), fitted)
        except MeasurementError as error:
            states[state] = str(error)
    return states


def print_track(states):
    """The tracking mode's figures at the constants of the controller; track_bfp only with both states."""
    for state in (1, 0):
        word = "one" if state else "zero"
        model = states[state]
        if isinstance(model, str):
            print(f"no track_bfp: {model}")
            continue
        print(f"t_m_{word}_median_us = {model.monitors.median * 1e6:.6g}")
        print(f"t_m_{word}_sigma_ln = {model.monitors.sigma:.6g}")
        print(f"track_fit_{word}_median_us = {model.cells.retention.median * 1e6:.6g}")
        print(f"track_fit_{word}_sigma_ln = {model.cells.retention.sigma:.6g}")
        print(f"track_bfp_{word} = {model.bit_failure():.6e}")
    if not any(isinstance(model, str) for model in states.values()):
        worst, _ = track_failure(states.values())
        print(f"track_bfp = {worst:.6e}")


def held_states(name, level, zeros, ones):
    """A cell's time to its level and decay rate there in each state, the hold's length for
    a cell that never reaches it, or None for a cell that starts a hold past its level."""
    states = []
    for state, raw, direction in ((0, zeros, "rising"), (1, ones, "falling")):
        time, voltage = raw.vector("time"), raw.vector(name)
        held_side = voltage[0] < level if direction == "rising" else voltage[0] > level
        if not held_side:
            print(f"{name} starts its {state} hold past its level and fails")
            return None
        seconds, rate = crossing_and_slope(time, voltage, level, direction)
        length = time[-1] - time[0]
        states.append((state, length if seconds is None else seconds, seconds is None, rate))
    return states


def fit_model(cells, offset):
    """The model from the cells: p = f + (1 - f) p_fit, or f alone when too few cells are left to fit."""
    failed = np.array([cell["failed"] for cell in cells])
    share = float(failed.mean())
    fitted = [cell for cell in cells if not cell["failed"]]
    if offset is None or len(fitted) < FEWEST_CELLS:
        return Model(None, np.nan, [], share), None
    times = np.array([cell["retention_s"] for cell in fitted])
    censored = np.array([cell["censored"] for cell in fitted])
    retention = fit_log_normal(times, censored)
    sensitivity = np.array([cell["sensitivity_per_v"] for cell in fitted if not cell["censored"]])
    return Model(retention, offset.sigma, sensitivity, share), fitted


def build_model(setup, supply, hold):
    """The static model, its cells, and the tracking mode's two states or the reason there are none."""
    levels = search(setup, supply)
    offset = None
    track = dict.fromkeys((1, 0), "too few cells are left to fit")
    if np.count_nonzero(~levels.failed[:, :ROWS]) >= FEWEST_CELLS:
        offset = amplifier_offsets(setup)
        zeros = hold_run(setup, "hold_vdd", 1, supply, hold)
        ones = hold_run(setup, "hold_gnd", 0, supply, hold)
        cells = cell_retention(levels, zeros, ones)
        track = track_states(setup, levels, zeros, ones, cells, offset)
    else:
        # too few cells left to fit, so p = f and the holds would change nothing
        cells = [failed_cell(column, row) if levels.failed[column, row] else
                 {**failed_cell(column, row), "retention_s": np.nan, "zero_s": np.nan, "one_s": np.nan, "failed": False}
                 for column in range(COLUMNS) for row in range(ROWS)]
    model, fitted = fit_model(cells, offset)

    write_table(setup.folder / "cells.csv", CELL_FIELDS, cells)
    with open(setup.folder / "curve.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["interval_s", "bit_failure", "macro_failure"])
        for interval, bit, macro in zip(CURVE_INTERVALS, model.bit_failure(CURVE_INTERVALS),
                                        model.macro_failure(CURVE_INTERVALS)):
            writer.writerow([f"{interval:.6e}", f"{bit:.6e}", f"{macro:.6e}"])

    print(f"cells = {len(cells)}")
    print(f"cells_failed = {sum(cell['failed'] for cell in cells)}")
    print(f"drift_largest_mv = {np.abs(levels.drift[:, :ROWS]).max() * 1e3:.6g}")
    print(f"drift_median_mv = {np.median(np.abs(levels.drift[:, :ROWS])) * 1e3:.6g}")
    if fitted is None:
        print("too few cells are left to fit, so the model is the failed fraction alone")
        return model, cells, track
    times = np.array([cell["retention_s"] for cell in fitted])
    print(f"cells_censored = {model.retention.censored}")
    print(f"cells_weaker_one = {sum(cell['state'] == 1 for cell in fitted)}")
    print(f"fit_median_us = {model.retention.median * 1e6:.6g}")
    print(f"fit_sigma_ln = {model.retention.sigma:.6g}")
    print(f"offset_mean_mv = {offset.mean * 1e3:.6g}")
    print(f"offset_sigma_mv = {offset.sigma * 1e3:.6g}")
    print(f"sensitivity_median_per_v = {np.median(model.sensitivity):.6g}")
    print(f"threshold_mean_mv = {np.nanmean(levels.threshold) * 1e3:.6g}")
    print(f"level_lowest_v = {min(cell['level_v'] for cell in fitted):.6g}")
    print(f"level_highest_v = {max(cell['level_v'] for cell in fitted):.6g}")
    print(f"shortest_cell_us = {times.min() * 1e6:.6g}")
    return model, cells, track


def write_table(path, fields, rows):
    with open(path, "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def count_failed_reads(raw, read_start, supply, name):
    """Cells read as 0, each by its own column's amplifier, over the sixteen reads from read_start."""
    time = raw.vector("time")
    sae = raw.vector("v(sae)")
    half = supply / 2
    failed = 0
    for row in range(ROWS):
        edge = read_start + CYCLE * row
        window = (time[:-1] >= edge) & (time[:-1] < edge + SAE_WINDOW)
        rises = np.count_nonzero(window & (sae[:-1] < half) & (sae[1:] >= half))
        if rises != 1:
            raise MeasurementError(f"{name}: read of row {row} has {rises} SAE rises")
        at = index_before(time, edge + SAMPLE_AFTER)
        for column in range(COLUMNS):
            output = raw.vector(f"v(out{column})")[at]
            if abs(output - half) < 0.3 * supply:
                raise MeasurementError(f"{name}: output of column {column} between the rails at row {row}")
            failed += int(output < half)
    return failed


def failed_reads(setup, hold, supply, run, header=None):
    """Cells whose written 1 reads as 0 after a hold, each read by its own column's amplifier."""
    read_start = HOLD_RECORD_START + hold
    starts = np.zeros((COLUMNS, READ_ROWS))
    name = f"check{run}"
    raw = run_deck(setup, name, {"searching": 0, "wbl_hold": 0, "reading": 1,
                                 "read_start": f"{read_start:.9g}"}, starts,
                   f"tran 1u {read_start + 200e-9:.9g} {read_start - 5e-9:.9g} 10u",
                   ["v(vdd)", "v(sae)"] + [f"v(out{column})" for column in range(COLUMNS)], header)
    return count_failed_reads(raw, read_start, supply, name)


def transistor_median(setup, supply, guess, spread, header=None):
    """Hold time at which half of the 128 written 1s read as 0.

    The first read is at the model's median. Each later hold comes from the fail
    count so far, through the model's spread of ln t, until two reads bracket half
    the cells within 10% in t. The median is then interpolated in ln t.
    """
    cells = COLUMNS * ROWS
    half_count = cells / 2
    low = high = None
    hold = guess
    for run in range(1, CHECK_RUNS + 1):
        failed = failed_reads(setup, hold, supply, run, header)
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
    print(f"transistor bracket: {low[0] * 1e6:.2f} to {high[0] * 1e6:.2f} us")
    return median


def check(setup, supply, model, cells):
    """The model's median against the median of 128 cells of another draw, read after holds."""
    predicted = model.median()
    measured = transistor_median(setup, supply, predicted, model.retention.sigma, other_draw(setup))
    print(f"model_median_us = {predicted * 1e6:.6g}")
    print(f"transistor_median_us = {measured * 1e6:.6g}")

    # Only 1s are read, which gives the median only while no 0 is the weaker state there.
    zeros_early = sum(not cell["failed"] and cell["zero_s"] < measured for cell in cells)
    print(f"zeros_before_median = {zeros_early}")
    if zeros_early:
        raise MeasurementError(f"{zeros_early} stored 0s crossed their level before the transistor median, "
                               "so reading 1s alone does not measure it")
    print(f"median_error_pct = {abs(predicted - measured) / measured * 100:.6g}")


def check_quantile(setup, supply, model):
    """Share of 128 cells of another draw that read wrong after a hold at the model's 5% quantile."""
    interval = model.quantile(QUANTILE)
    failed = failed_reads(setup, interval, supply, "_quantile", other_draw(setup))
    print(f"quantile_interval_us = {interval * 1e6:.6g}")
    print(f"quantile_model_pct = {QUANTILE * 100:.6g}")
    print(f"quantile_cells_failed = {failed}")
    print(f"quantile_cells_failed_pct = {failed / (COLUMNS * ROWS) * 100:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("model", "check"))
    arguments = parser.parse_args(argv)
    setup = Setup.from_environment()
    supply = float(os.environ["SIGNOFF_VDD"])
    # a run outside CI (--at quantile_check=1) adds the quantile check to the model
    quantile = float(os.environ.get("SIGNOFF_QUANTILE_CHECK", "0") or 0) > 0
    try:
        model, cells, track = build_model(setup, supply, HOLD[arguments.mode])
        if arguments.mode == "model":
            print(f"bfp = {model.bit_failure(REFRESH_INTERVAL)[0]:.6e}")
            print(f"bfp_macro = {model.macro_failure(REFRESH_INTERVAL)[0]:.6e}")
            print(f"log10_bfp = {model.log_bit_failure(REFRESH_INTERVAL)[0] / np.log(10):.6g}")
            # The static figures stand without the monitors, so a state that cannot
            # be modelled leaves out its own figures and says why.
            print_track(track)
            if quantile:
                check_quantile(setup, supply, model)
        else:
            if model.retention is None:
                raise MeasurementError("too few cells are left to fit, so the model has no median to check")
            check(setup, supply, model, cells)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
