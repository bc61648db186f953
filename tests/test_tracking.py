from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure import tracking
from measure.rawfile import RawFile

VDD = 1.8
STEP = 0.1e-9


def edge_time(cycle):
    return tracking.FIRST_EDGE + cycle * tracking.CLOCK_PERIOD


def low_pulses(time, cycles):
    """A line at vdd that is low from 2 to 8 ns into each of the given cycles."""
    line = np.full_like(time, VDD)
    for cycle in cycles:
        start = edge_time(cycle) + 2e-9
        line[(time >= start) & (time < start + 6e-9)] = 0.0
    return line


def synthetic_run(idle_current=1e-6, check_charge=3e-12, sweep_charge=100e-12, row_cycles=(60, 75)):
    """A tracking run of 100 cycles: a sweep over cycles 50 to 79 that reads row 0 and writes row 15
    in row_cycles, the read back ending in cycle 80, and a last check whose row-17 read is cycle 96,
    each drawing its charge (C) evenly over its cycles, so each energy is VDD times its charge."""
    time = np.arange(0, edge_time(100), STEP)
    current = np.full_like(time, -idle_current)

    def spread(first, last, charge):
        inside = (time >= edge_time(first)) & (time < edge_time(last))
        current[inside] -= charge / (edge_time(last) - edge_time(first))

    spread(96, 98, check_charge)
    spread(50, 80, sweep_charge)
    names = ["time", "v(vdd)", "i(vdd)", "v(xcore.rwl0)", "v(xcore.rwl16)", "v(xcore.rwl17)", "v(xcore.wwl15)"]
    rwl0 = low_pulses(time, [row_cycles[0]])
    rwl16 = low_pulses(time, [52, 95])
    rwl17 = low_pulses(time, [53, 96])
    wwl15 = VDD - low_pulses(time, [row_cycles[1]])
    values = np.column_stack([time, np.full_like(time, VDD), current, rwl0, rwl16, rwl17, wwl15])
    raw = RawFile(Path("synthetic.raw"), "", "Transient Analysis", names, values)
    times = {"sweep_start_ns": edge_time(50) * 1e9 + 1, "sweep_end_ns": edge_time(80) * 1e9 + 1,
             "readback_end_ns": edge_time(80) * 1e9 + 1}
    return raw, times


def test_energy_of_a_constant_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, -1e-3)
    assert tracking.energy(time, current, VDD, 10e-9, 20e-9) == pytest.approx(18e-12, rel=1e-9)


def test_energy_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasurementError, match="outside the run"):
        tracking.energy(time, np.zeros_like(time), VDD, 90e-9, 110e-9)


def test_falls_counts_falling_edges_only():
    time = np.arange(0, 100e-9, 1e-9)
    line = np.where((time >= 20e-9) & (time < 40e-9), 0.0, VDD)
    found = tracking.falls(time, line, VDD / 2)
    assert len(found) == 1
    assert 19e-9 < found[0] <= 20e-9


def test_cycle_start():
    assert tracking.cycle_start(35e-9) == pytest.approx(30e-9)
    assert tracking.cycle_start(30.5e-9) == pytest.approx(30e-9)


def test_standby_power_of_known_energies():
    energies = tracking.Energies(idle_power=0.1e-6, check_read=8e-12, sweep=200e-12, rows=160e-12)
    period = tracking.STANDBY_MULTIPLE * tracking.CHECK_PERIOD * tracking.CLOCK_PERIOD
    expected = 0.1e-6 + 8e-12 / period + 200e-12 / 1e-3
    assert tracking.standby_power(energies, 1e-3) == pytest.approx(expected, rel=1e-12)
    assert tracking.static_power(energies) == pytest.approx(0.1e-6 + 160e-12 / tracking.STATIC_SAFE_INTERVAL)


def test_standby_energies_of_a_synthetic_run():
    raw, times = synthetic_run()
    energies = tracking.standby_energies(raw, times)
    assert energies.idle_power == pytest.approx(1e-6 * VDD, rel=1e-3)
    # The check's window starts 0.5 ns before its cycle, so it misses the last 0.5 ns of the
    # check's 40 ns, and the idle current runs through it.
    check = VDD * (3e-12 * 39.5 / 40 + 1e-6 * 2 * tracking.CLOCK_PERIOD)
    assert energies.check_read == pytest.approx(check, rel=1e-3)
    assert energies.sweep == pytest.approx(VDD * 100e-12, rel=1e-3)
    assert 0 < energies.rows < energies.sweep


def test_standby_energies_need_one_last_check():
    raw, times = synthetic_run()
    rwl16 = raw.names.index("v(xcore.rwl16)")
    raw.values[:, rwl16] = VDD
    with pytest.raises(MeasurementError, match="row 16 was read 0 times"):
        tracking.standby_energies(raw, times)


def test_sweep_without_its_row_fails():
    raw, times = synthetic_run(row_cycles=(45, 75))
    with pytest.raises(MeasurementError, match="sweep read row 0 0 times"):
        tracking.standby_energies(raw, times)


def test_host_values_need_exactly_one_number():
    assert tracking.host_values("errors = 0\nreads = 16\n", ["errors", "reads"], int) == {"errors": 0, "reads": 16}
    with pytest.raises(MeasurementError, match="0 lines of reads"):
        tracking.host_values("errors = 0\n", ["errors", "reads"], int)
    with pytest.raises(MeasurementError, match="2 lines of errors"):
        tracking.host_values("errors = 0\nerrors = 1\n", ["errors"], int)
    with pytest.raises(MeasurementError, match="not a number"):
        tracking.host_values("errors = x1\n", ["errors"], int)
