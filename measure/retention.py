"""Retention figures from the hold runs of the retention bench, and the tracking mode's margin."""

import argparse
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasurementError
from measure.rawfile import read_raw
from measure.waveform import first_crossing
from model import tracking

CELLS = 16
LOG_NAME = "run.log"
ZERO_FILES = ("hold_vdd.raw",)
ONE_FILES = ("hold_gnd.raw",)

LEVEL_LINE = re.compile(r"^\s*decision_level_v(\S*)\s*=(.*)$", re.IGNORECASE | re.MULTILINE)
NO_LEVEL_LINE = re.compile(r"^.*no decision level.*$", re.IGNORECASE | re.MULTILINE)
CELL_NAME = re.compile(r"(?:\S*\.)?xcell(\d+)[._]sn", re.IGNORECASE)
MONITOR_LEVEL_LINE = re.compile(r"^\s*monitor_level_(m[01])_v\s*=(.*)$", re.IGNORECASE | re.MULTILINE)

# monitor rows: M1 on row 16 times the 1 in the hold with WBL at ground, M0 on row 17 the 0
MONITORS = {1: ("m1", 16, ONE_FILES[0], "falling"), 0: ("m0", 17, ZERO_FILES[0], "rising")}
MONITOR_NAME = re.compile(r"(?:\S*\.)?xmon[._]sn(\d+)", re.IGNORECASE)


@dataclass(frozen=True)
class Hold:
    cell: int
    seconds: float
    censored: bool
    source: str
    start: float = float("nan")


def read_log(log_path):
    try:
        return Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{log_path}: cannot read log ({error.strerror})") from None


def finite_level(log_path, value, what):
    """A printed level as a number, or a MeasurementError that names it."""
    try:
        level = float(value)
    except ValueError:
        level = float("nan")
    if not np.isfinite(level):
        raise MeasurementError(f"{log_path}: {what} ({value.strip()!r}) is not a finite number")
    return level


def bare_name(name):
    """A raw file's vector name without its v( )."""
    return name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name


def decision_levels(log_path):
    """Every cell's own decision level, as the bench prints it (decision_level_vN = X)."""
    text = read_log(log_path)

    refused = NO_LEVEL_LINE.search(text)
    if refused:
        raise MeasurementError(f"{log_path}: the bench found no level ({refused.group(0).strip()!r})")

    levels = {}
    for suffix, value in LEVEL_LINE.findall(text):
        if not suffix.isdigit() or int(suffix) >= CELLS:
            raise MeasurementError(f"{log_path}: 'decision_level_v{suffix}' names no cell of 0 to {CELLS - 1}")
        cell = int(suffix)
        if cell in levels:
            raise MeasurementError(f"{log_path}: cell {cell} has more than one decision level")
        levels[cell] = finite_level(log_path, value, f"decision level of cell {cell}")

    missing = [cell for cell in range(CELLS) if cell not in levels]
    if missing:
        raise MeasurementError(f"{log_path}: no decision level for cells {missing}")
    return levels


def monitor_levels(log_path):
    """Decision levels of the monitors that the search placed (monitor_level_m1_v, monitor_level_m0_v)."""
    levels = {}
    for name, value in MONITOR_LEVEL_LINE.findall(read_log(log_path)):
        name = name.lower()
        if name in levels:
            raise MeasurementError(f"{log_path}: monitor {name.upper()} has more than one decision level")
        levels[name] = finite_level(log_path, value, f"level of monitor {name.upper()}")
    return levels


def monitor_vector(raw, row):
    found = []
    for column, name in enumerate(raw.names):
        match = MONITOR_NAME.fullmatch(bare_name(name))
        if match and int(match.group(1)) == row:
            found.append(raw.values[:, column])
    if len(found) != 1:
        raise MeasurementError(f"{raw.path}: {len(found)} vectors for the monitor node of row {row}, not one")
    return found[0]


def monitor_trip(raw, level, state):
    """Time from the record's start until the monitor of this state reaches its own level."""
    name, row, _, direction = MONITORS[state]
    time = raw.vector("time")
    voltage = monitor_vector(raw, row)
    held = voltage[0] < level if direction == "rising" else voltage[0] > level
    if not held:
        raise MeasurementError(f"monitor {name.upper()} starts at {voltage[0]:.4g} V, past its level of {level:.4g} V")
    crossing = first_crossing(time, voltage, level, direction)
    if crossing is None:
        raise MeasurementError(
            f"monitor {name.upper()} never reached its level of {level:.4g} V in the "
            f"{(time[-1] - time[0]) * 1e6:.6g} us run"
        )
    return crossing - time[0], voltage[0]


def track_state(holds, levels, raws, state):
    """One state's monitor figures and its ratio, the weakest cell over SAFETY times its longest wait."""
    name, _, source, _ = MONITORS[state]
    if name not in levels:
        raise MeasurementError(f"the search found no level for monitor {name.upper()}")
    trip, written = monitor_trip(raws[source], levels[name], state)
    word = "one" if state else "zero"
    return {
        f"t_m_{word}_us": trip * 1e6,
        f"monitor_{word}_level_v": levels[name],
        f"monitor_{word}_written_v": written,
        f"track_ratio_{word}": worst(holds).seconds / (tracking.SAFETY * tracking.longest_wait(trip, state)),
    }


def track_figures(zeros, ones, levels, raws):
    """Each state's figures that can be made, and track_ratio, the smaller ratio, only when both can.

    levels holds the monitors' levels by name and raws the hold runs by file name. A monitor
    with no level, or that never trips, gives its state no figure and a note that says why.
    """
    results, notes = {}, []
    for state, holds in ((1, ones), (0, zeros)):
        try:
            results.update(track_state(holds, levels, raws, state))
        except MeasurementError as error:
            notes.append(f"no track_ratio: {error}")
    if not notes:
        results["track_ratio"] = min(results["track_ratio_one"], results["track_ratio_zero"])
    return results, notes


def cell_vectors(raw):
    cells = {}
    for column, name in enumerate(raw.names):
        match = CELL_NAME.fullmatch(bare_name(name))
        if not match:
            continue
        cell = int(match.group(1))
        if cell in cells:
            raise MeasurementError(f"{raw.path}: cell {cell} has more than one vector")
        cells[cell] = raw.values[:, column]

    missing = sorted(set(range(CELLS)) - cells.keys())
    unknown = sorted(cells.keys() - set(range(CELLS)))
    if missing or unknown:
        raise MeasurementError(f"{raw.path}: missing vectors for cells {missing}, unknown cells {unknown}")
    return cells


def hold_times(raw, levels, direction):
    """Retention of every cell in the run that starts on the held side of its own level."""
    time = raw.vector("time")
    start = time[0]
    length = time[-1] - start
    if length <= 0:
        raise MeasurementError(f"{raw.path}: the run has no length")

    holds = []
    for cell, voltage in sorted(cell_vectors(raw).items()):
        level = levels[cell]
        held = voltage[0] < level if direction == "rising" else voltage[0] > level
        if not held:
            continue
        crossing = first_crossing(time, voltage, level, direction)
        if crossing is None:
            holds.append(Hold(cell, length, True, raw.path.name, voltage[0]))
        else:
            holds.append(Hold(cell, crossing - start, False, raw.path.name, voltage[0]))
    return holds


def worst(holds):
    """Shortest hold, with a tie going to the lower cell index."""
    holds = list(holds)
    if not holds:
        raise MeasurementError("no cells to pick the worst from")
    return min(holds, key=lambda hold: (hold.seconds, hold.cell))


def check_coverage(holds, state):
    counts = Counter(hold.cell for hold in holds)
    never = [cell for cell in range(CELLS) if counts[cell] == 0]
    twice = [cell for cell in range(CELLS) if counts[cell] > 1]
    if never or twice:
        raise MeasurementError(
            f"every cell must be timed once holding {state}, "
            f"but cells {never} are never timed and cells {twice} more than once"
        )


def figures(zeros, ones, levels):
    zeros, ones = list(zeros), list(ones)
    check_coverage(zeros, "0")
    check_coverage(ones, "1")

    # a tie goes to the lower cell, then to state 0
    worst_zero, worst_one = worst(zeros), worst(ones)
    state = 1 if (worst_one.seconds, worst_one.cell) < (worst_zero.seconds, worst_zero.cell) else 0
    overall = worst_one if state else worst_zero

    spread = [levels[cell] for cell in range(CELLS)]
    return {
        "retention_us": overall.seconds * 1e6,
        "retention_zero_us": worst_zero.seconds * 1e6,
        "retention_one_us": worst_one.seconds * 1e6,
        "retention_median_zero_us": float(np.median([hold.seconds for hold in zeros])) * 1e6,
        "retention_median_one_us": float(np.median([hold.seconds for hold in ones])) * 1e6,
        "worst_cell": overall.cell,
        "worst_state": state,
        "worst_cell_level_v": levels[overall.cell],
        "level_lowest_v": min(spread),
        "level_highest_v": max(spread),
        "written_zero_highest_v": max(hold.start for hold in zeros),
        "written_one_lowest_v": min(hold.start for hold in ones),
        "written_lowest_v": min(hold.start for hold in zeros + ones),
        "written_highest_v": max(hold.start for hold in zeros + ones),
    }


def censored_notes(holds):
    notes = []
    for source in ZERO_FILES + ONE_FILES:
        timed = [hold for hold in holds if hold.source == source]
        censored = [hold for hold in timed if hold.censored]
        if censored:
            notes.append(
                f"{len(censored)} of {len(timed)} cells in {source} never crossed their decision level, so their "
                f"retention is given as the run length of {censored[0].seconds * 1e6:.6g} us, a lower bound"
            )
    return notes


def measure_folder(folder):
    folder = Path(folder)
    levels = decision_levels(folder / LOG_NAME)
    raws = {name: read_raw(folder / name) for name in ZERO_FILES + ONE_FILES}
    zeros = [hold for name in ZERO_FILES for hold in hold_times(raws[name], levels, "rising")]
    ones = [hold for name in ONE_FILES for hold in hold_times(raws[name], levels, "falling")]
    results = figures(zeros, ones, levels)
    notes = censored_notes(zeros + ones)

    # The array's figures stand without the monitors, so a monitor that cannot
    # be timed leaves out the tracking figures alone and says why.
    track, track_notes = track_figures(zeros, ones, monitor_levels(folder / LOG_NAME), raws)
    results.update(track)
    return results, notes + track_notes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.retention",
        description="Retention figures from the hold runs of the retention bench.",
    )
    parser.add_argument("folder", nargs="?", help="run folder, $SIGNOFF_DIR by default")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("retention: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results, notes = measure_folder(folder)
    except MeasurementError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
