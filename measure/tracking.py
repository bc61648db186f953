"""Tracking bench: the whole macro in tracking mode, and its standby power from the energies it measures."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasurementError
from measure.rawfile import read_raw
from model.array import ROOT, Setup, run_ngspice
from model.tracking import CHECK_PERIOD, CLOCK_PERIOD, STANDBY_MULTIPLE, STATIC_SAFE_INTERVAL

TRACKING_DECK = ROOT / "benches" / "tracking.sp"
# The netlist that signoff gives holds the drawn core, column and leaves; the
# wiring around the core comes from the project.
MACRO_FILES = [ROOT / "benches" / "macro_wiring.spice"]
MONITOR_DECK = ROOT / "benches" / "monitor_char.sp"
HOST_IMAGE = ROOT / "build" / "cosim" / "tracking.vvp"

# clock of the bench: rising edges at 10 ns + k cycles
FIRST_EDGE = 10e-9

HOST_COUNTS = ("errors", "reads", "forced_trips", "check_trips", "fresh_trips", "host_failures")
HOST_TIMES = ("sweep_start_ns", "sweep_end_ns", "readback_end_ns")
MONITOR_NODES = [f"v(xcore.xarray_xmonitor{column}_sn{row})" for column in range(16) for row in (16, 17)]


def host_values(text, names, kind):
    """Values the host printed as 'name = value', exactly one of each."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"the host printed {len(found)} lines of {name}, not one")
        try:
            values[name] = kind(found[0])
        except ValueError:
            raise MeasurementError(f"the host's {name} is {found[0]!r}, not a number") from None
    return values


def energy(time, current, supply, start, end):
    """Energy drawn from the supply between two moments, J (the source's current is negative when it delivers)."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    points_time = np.concatenate(([start], time[inside], [end]))
    points_current = np.interp(points_time, time, current)
    return -supply * np.trapezoid(points_current, points_time)


def falls(time, voltage, level):
    """Times of every falling crossing of a level."""
    before, after = voltage[:-1], voltage[1:]
    index = np.nonzero((before > level) & (after <= level))[0]
    return time[index] + (level - before[index]) * (time[index + 1] - time[index]) / (after[index] - before[index])


def cycle_start(moment):
    """The rising clock edge that starts the cycle holding a moment."""
    return FIRST_EDGE + np.floor((moment - FIRST_EDGE) / CLOCK_PERIOD) * CLOCK_PERIOD


@dataclass
class Energies:
    idle_power: float
    check_read: float
    sweep: float
    rows: float


def standby_energies(raw, times):
    """Idle power, the energy of a read of row 17 with its capture cycle, and of the check-caused sweep."""
    time = raw.vector("time")
    current = raw.vector("i(vdd)")
    supply = float(raw.vector("v(vdd)")[0])
    half = supply / 2

    # the check on fresh monitors, the last of the run: its read of row 17 and the capture cycle
    row16 = falls(time, raw.vector("v(xcore.rwl16)"), half)
    row17 = falls(time, raw.vector("v(xcore.rwl17)"), half)
    readback_end = times["readback_end_ns"] * 1e-9
    fresh16 = row16[row16 > readback_end]
    fresh17 = row17[row17 > readback_end]
    if len(fresh16) != 1 or len(fresh17) != 1:
        raise MeasurementError(f"after the read back row 16 was read {len(fresh16)} times and row 17 "
                               f"{len(fresh17)} times, not once each")
    read_start = cycle_start(fresh17[0]) - 0.5e-9
    check_read = energy(time, current, supply, read_start, read_start + 2 * CLOCK_PERIOD)

    # idle cycles between the read back and that check
    idle_start = cycle_start(readback_end) + 2 * CLOCK_PERIOD
    idle_end = cycle_start(fresh16[0]) - CLOCK_PERIOD
    if idle_end - idle_start < 8 * CLOCK_PERIOD:
        raise MeasurementError("fewer than eight idle cycles between the read back and the last check")
    for node in ("v(xcore.rwl0)", "v(xcore.wwl15)"):
        events = falls(time, raw.vector(node), half)
        if np.any((events > idle_start) & (events < idle_end)):
            raise MeasurementError(f"{node} falls inside the idle window")
    idle_power = energy(time, current, supply, idle_start, idle_end) / (idle_end - idle_start)

    # the trip: check, rewrites and the sweep, up to the host's settle
    sweep_start = cycle_start(times["sweep_start_ns"] * 1e-9)
    sweep_end = times["sweep_end_ns"] * 1e-9
    sweep = energy(time, current, supply, sweep_start, sweep_end) - idle_power * (sweep_end - sweep_start)

    # the sixteen rows alone: from the sweep's read of row 0 to the end of row 15's write back
    row0 = falls(time, raw.vector("v(xcore.rwl0)"), half)
    row0 = row0[(row0 > sweep_start) & (row0 < sweep_end)]
    wwl15 = falls(time, raw.vector("v(xcore.wwl15)"), half)
    wwl15 = wwl15[(wwl15 > sweep_start) & (wwl15 < sweep_end)]
    if len(row0) != 1 or len(wwl15) != 1:
        raise MeasurementError(f"the sweep read row 0 {len(row0)} times and wrote row 15 {len(wwl15)} times, not once each")
    rows_start = cycle_start(row0[0]) - 0.5e-9
    rows_end = cycle_start(wwl15[0]) + CLOCK_PERIOD - 0.5e-9
    rows = energy(time, current, supply, rows_start, rows_end) - idle_power * (rows_end - rows_start)
    return Energies(idle_power, check_read, sweep, rows)


def standby_power(energies, zero_trip):
    """Power of the mode in standby: idle, one read of row 17 each standby period, one sweep each M0 trip."""
    period = STANDBY_MULTIPLE * CHECK_PERIOD * CLOCK_PERIOD
    return energies.idle_power + energies.check_read / period + energies.sweep / zero_trip


def static_power(energies):
    """Power of the walker at the static interval that is safe at the worst crossing."""
    return energies.idle_power + energies.rows / STATIC_SAFE_INTERVAL


def monitor_zero_trip(setup):
    # The netlist holds the cells, so the deck's own copies of them are left out.
    # The extracted column names a cell's storage node xcellN_sn.
    deck = [line.replace(".xcell0.sn", ".xcell0_sn") for line in MONITOR_DECK.read_text().splitlines()[1:]
            if not line.startswith(".include ../cells/")]
    lines = [
        "* monitor characterisation for the tracking bench",
        f".include {setup.header}",
        f".include {setup.netlist}",
        *deck,
    ]
    text = run_ngspice(setup, "monitor", lines)
    return host_values(text, ["monitor_zero_us"], float)["monitor_zero_us"] * 1e-6


def node_range(raw):
    nodes = [raw.vector(name) for name in MONITOR_NODES]
    return float(max(np.max(node) for node in nodes)), float(min(np.min(node) for node in nodes))


def main():
    try:
        setup = Setup.from_environment()
        if not HOST_IMAGE.is_file():
            raise MeasurementError(f"{HOST_IMAGE} is missing; run make first")
        lines = [
            "* tracking bench",
            f".include {setup.header}",
            f".include {setup.netlist}",
            *[f".include {path}" for path in MACRO_FILES],
            f".model controller_image d_cosim simulation=\"ivlng\" sim_args=[\"{HOST_IMAGE}\"] delay=1p",
            f".include {TRACKING_DECK}",
            ".control",
            "set num_threads=1",
            "set xtrtol=2",
            "run",
            "write tracking.raw " + " ".join(["v(vdd)", "i(vdd)", "v(xcore.rwl0)", "v(xcore.rwl16)", "v(xcore.rwl17)",
                                              "v(xcore.wwl15)", *MONITOR_NODES]),
            ".endc",
            ".end",
        ]
        text = run_ngspice(setup, "tracking", lines)
        counts = host_values(text, HOST_COUNTS, int)
        times = host_values(text, HOST_TIMES, float)
        raw = read_raw(setup.folder / "tracking.raw")
        energies = standby_energies(raw, times)
        node_high, node_low = node_range(raw)
        zero_trip = monitor_zero_trip(setup)
    except MeasurementError as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1

    failures = counts["host_failures"] + counts["errors"]
    track = standby_power(energies, zero_trip)
    static = static_power(energies)
    figures = {
        "tracking_failures": failures,
        **counts,
        "idle_power_uw": energies.idle_power * 1e6,
        "check_read_pj": energies.check_read * 1e12,
        "sweep_pj": energies.sweep * 1e12,
        "rows_pj": energies.rows * 1e12,
        "t_monitor_zero_us": zero_trip * 1e6,
        "track_power_uw": track * 1e6,
        "static_power_uw": static * 1e6,
        "track_power_ratio": static / track,
        "monitor_node_high": node_high,
        "monitor_node_low": node_low,
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
