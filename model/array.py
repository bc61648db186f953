"""Simulations of eight drawn columns (128 cells and eight monitors) for the retention model."""

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasurementError
from measure.rawfile import read_raw

COLUMNS = 8
ROWS = 16

# monitor rows below the array, read after it: M1 kept at 1 and M0 kept at 0
MONITOR_ONE = 16
MONITOR_ZERO = 17
READ_ROWS = 18
ROOT = Path(__file__).resolve().parent.parent
ARRAY_DECK = ROOT / "benches" / "model_array.spice"

# read cycles of a search: row r rises at 5 + 12r ns and is judged 11 ns later
FIRST_EDGE = 5e-9
CYCLE = 12e-9
SAE_WINDOW = 6.5e-9
SAMPLE_AFTER = 11e-9
HOLD_RECORD_START = 30e-9


@dataclass
class Setup:
    """Where a command bench runs and what signoff gave it."""

    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        try:
            folder = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise MeasurementError(f"{missing.args[0]} is not set; run this through signoff") from None
        return cls(folder, header, netlist)


def cell_name(column, row):
    return f"v(xcol{column}.xcell{row}_sn)"


def cell_names():
    return [cell_name(column, row) for column in range(COLUMNS) for row in range(ROWS)]


def node_name(column, row):
    """A storage node of the array (rows 0 to 15) or of a column's monitor (rows 16 and 17)."""
    return cell_name(column, row) if row < ROWS else f"v(xmon{column}.sn{row})"


def monitor_names():
    return [node_name(column, row) for column in range(COLUMNS) for row in (MONITOR_ONE, MONITOR_ZERO)]


def read_names():
    names = ["v(sae)", "v(vdd)"]
    for column in range(COLUMNS):
        names += [f"v(out{column})", f"v(rbl{column})", f"v(xcol{column}.xsense_ref)"]
    return names


def run_deck(setup, name, parameters, starts, analysis, vectors, header=None):
    """Write a top deck around the array, run ngspice on it, and read back its raw file."""
    lines = [
        f"* model array: {name}",
        f".include {header or setup.header}",
        f".include {setup.netlist}",
        f".include {ARRAY_DECK}",
        "* Gear, as in the retention bench; the trapezoidal rule set decision levels high.",
        ".options method=gear bypass=1",
    ]
    lines += [f".param {key}={value}" for key, value in parameters.items()]
    if np.shape(starts) != (COLUMNS, READ_ROWS):
        raise MeasurementError(f"{name}: starting levels for {np.shape(starts)} nodes, not {(COLUMNS, READ_ROWS)}")
    for column in range(COLUMNS):
        values = " ".join(f"start_{column}_{row}={starts[column, row]:.6f}" for row in range(READ_ROWS))
        lines.append(f".param {values}")
    lines += [
        ".control",
        "set num_threads=1",
        analysis,
        f"write {name}.raw " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    text = run_ngspice(setup, name, lines)
    if "error" in text.lower().replace("reltol", ""):
        raise MeasurementError(f"ngspice failed on {name}.sp; see {name}.log")
    return read_raw(setup.folder / f"{name}.raw")


def run_ngspice(setup, name, lines):
    """Write a deck into the run folder, run ngspice on it in batch, and return its log."""
    deck = setup.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = setup.folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=setup.folder, stdout=output, stderr=subprocess.STDOUT
        )
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {deck.name}; see {log.name}")
    return text


def index_before(time, moment):
    """Index of the last sample at or before a moment."""
    return max(int(np.searchsorted(time, moment, side="right")) - 1, 0)


@dataclass
class Reads:
    """One search step: node level, margin and bit of every cell, as (column, row) arrays."""

    node: np.ndarray
    margin: np.ndarray
    bit: np.ndarray
    supply: float


def judge_reads(raw, first_edge=FIRST_EDGE, rows=READ_ROWS):
    """Node level at each read's edge, margin (RBL less the sampled reference) as SAE rises, and bit."""
    time = raw.vector("time")
    sae = raw.vector("v(sae)")
    supply = float(raw.vector("v(vdd)")[0])
    half = supply / 2

    node = np.zeros((COLUMNS, rows))
    margin = np.zeros((COLUMNS, rows))
    bit = np.zeros((COLUMNS, rows), dtype=int)
    for row in range(rows):
        edge = first_edge + CYCLE * row
        window = (time >= edge) & (time < edge + SAE_WINDOW)
        rising = np.nonzero(window[1:] & (sae[:-1] < half) & (sae[1:] >= half))[0]
        if len(rising) != 1:
            raise MeasurementError(f"{raw.path.name}: read of row {row} has {len(rising)} SAE rises")
        k = rising[0]
        share = (half - sae[k]) / (sae[k + 1] - sae[k])
        at_edge = index_before(time, edge)
        at_sample = index_before(time, edge + SAMPLE_AFTER)
        for column in range(COLUMNS):
            difference = raw.vector(f"v(rbl{column})") - raw.vector(f"v(xcol{column}.xsense_ref)")
            margin[column, row] = difference[k] + share * (difference[k + 1] - difference[k])
            output = raw.vector(f"v(out{column})")[at_sample]
            if abs(output - half) < 0.3 * supply:
                raise MeasurementError(
                    f"{raw.path.name}: output of column {column} sits between the rails at row {row}"
                )
            bit[column, row] = int(output > half)
            node[column, row] = raw.vector(node_name(column, row))[at_edge]
    return Reads(node, margin, bit, supply)
