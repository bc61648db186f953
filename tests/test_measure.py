import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.rawfile import RawFile, read_raw
from measure.retention import (
    Hold, decision_levels, figures, hold_times, main, measure_folder, monitor_levels, track_figures, worst,
)
from measure.waveform import first_crossing
from model import tracking

REPO = Path(__file__).resolve().parent.parent
VDD = 1.8
TAU = 2e-6

LEVEL = 1.2

# RC column for the end-to-end runs, each cell with its own decision level
LEVELS = [0.9 + 0.03 * ((5 * cell + 2) % 16) for cell in range(16)]
CAPACITANCE = 1e-12
RUN_LENGTH = 6e-6
R_ZERO = [1e6 * (1 + 0.2 * ((cell + 7) % 16)) for cell in range(16)]
R_ONE = [1e6 * (2 + 0.3 * ((cell + 3) % 16)) for cell in range(16)]
R_ZERO[3] = 1e9
R_ONE[6] = 1e9

# monitor: M1 (sn16) and M0 (sn17), each with its own level
MONITOR_LEVELS = {"m1": 1.0, "m0": 0.8}
R_M1 = 1e6
R_M0 = 2e6

# A 0 and a 1 leak through different devices, so each test cell gets its own
# resistance for each state. Every cell holds 0 in the first run and 1 in the second.
DECK = """\
Retention measurement test column of 16 RC cells
.param vdd={vdd} wbl_level={vdd} bit=0
.subckt cell wbl rzero=1e6 rone=1e6
r1 sn wbl {{rzero*(1-bit) + rone*bit}}
c1 sn 0 {capacitance} ic={{vdd*bit}}
.ends
.subckt col wbl
{cells}
.ends
.subckt monitor wbl
r16 sn16 wbl {r_m1:g}
c16 sn16 0 {capacitance} ic={{vdd*bit}}
r17 sn17 wbl {r_m0:g}
c17 sn17 0 {capacitance} ic={{vdd*bit}}
.ends
vwbl wbl 0 {{wbl_level}}
xcol wbl col
xmon wbl monitor
.control
{levels}
tran 10n {run_length} uic
set filetype=ascii
write hold_vdd.raw {vectors}
alterparam wbl_level=0
alterparam bit=1
reset
tran 10n {run_length} uic
set filetype=binary
write hold_gnd.raw {vectors}
.endc
.end
"""


def column_deck():
    cells = "\n".join(
        f"xcell{cell} wbl cell rzero={R_ZERO[cell]:g} rone={R_ONE[cell]:g}"
        for cell in range(16)
    )
    vectors = " ".join(f"v(xcol.xcell{cell}.sn)" for cell in range(16)) + " v(xmon.sn16) v(xmon.sn17)"
    levels = "\n".join(
        f"let decision_level_v{cell} = {LEVELS[cell]:g}\nprint decision_level_v{cell}" for cell in range(16)
    )
    levels += "".join(f"\nlet monitor_level_{name}_v = {level:g}\nprint monitor_level_{name}_v"
                      for name, level in MONITOR_LEVELS.items())
    return DECK.format(
        vdd=VDD, capacitance=CAPACITANCE, levels=levels, run_length=RUN_LENGTH, cells=cells, vectors=vectors,
        r_m1=R_M1, r_m0=R_M0,
    )


def wait(trip, periods):
    """T_m + P_eff + B + S, typed out from the controller's constants."""
    return trip + (periods * 250 + 500 + 40) * 20e-9


def expected_figures():
    levels = np.array(LEVELS)
    zero = np.minimum(np.array(R_ZERO) * CAPACITANCE * np.log(VDD / (VDD - levels)), RUN_LENGTH)
    one = np.minimum(np.array(R_ONE) * CAPACITANCE * np.log(VDD / levels), RUN_LENGTH)
    both = np.concatenate([zero, one])
    worst = int(np.argmin(both))
    t_m_one = R_M1 * CAPACITANCE * np.log(VDD / MONITOR_LEVELS["m1"])
    t_m_zero = R_M0 * CAPACITANCE * np.log(VDD / (VDD - MONITOR_LEVELS["m0"]))
    ratio_one = one.min() / (1.5 * wait(t_m_one, 1))
    ratio_zero = zero.min() / (1.5 * wait(t_m_zero, 16))
    return {
        "retention_us": both.min() * 1e6,
        "retention_zero_us": zero.min() * 1e6,
        "retention_one_us": one.min() * 1e6,
        "retention_median_zero_us": np.median(zero) * 1e6,
        "retention_median_one_us": np.median(one) * 1e6,
        "worst_cell": worst % 16,
        "worst_state": worst // 16,
        "worst_cell_level_v": LEVELS[worst % 16],
        "level_lowest_v": levels.min(),
        "level_highest_v": levels.max(),
        "written_zero_highest_v": 0.0,
        "written_one_lowest_v": VDD,
        "written_lowest_v": 0.0,
        "written_highest_v": VDD,
        "t_m_one_us": t_m_one * 1e6,
        "monitor_one_level_v": MONITOR_LEVELS["m1"],
        "monitor_one_written_v": VDD,
        "track_ratio_one": ratio_one,
        "t_m_zero_us": t_m_zero * 1e6,
        "monitor_zero_level_v": MONITOR_LEVELS["m0"],
        "monitor_zero_written_v": 0.0,
        "track_ratio_zero": ratio_zero,
        "track_ratio": min(ratio_one, ratio_zero),
    }


def level_log(levels):
    return "".join(f"decision_level_v{cell} = {level:.10e}\n" for cell, level in levels)


@pytest.fixture(scope="session")
def hold_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold_runs")
    (folder / "column.cir").write_text(column_deck())

    # HOME points at the run folder so that no user .spiceinit is read
    result = subprocess.run(
        ["ngspice", "-b", "column.cir", "-o", "run.log"],
        cwd=folder,
        env={**os.environ, "HOME": str(folder)},
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture
def run_folder(hold_runs, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(hold_runs, folder)
    return folder


def edit(path, old, new):
    content = path.read_bytes()
    assert old.encode() in content
    path.write_bytes(content.replace(old.encode(), new.encode(), 1))


def figure_lines(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# crossings

def test_rising_crossing_of_charging_node():
    time = np.linspace(0, 6 * TAU, 61)
    voltage = VDD * (1 - np.exp(-time / TAU))
    expected = -TAU * np.log(1 - LEVEL / VDD)
    assert first_crossing(time, voltage, LEVEL, "rising") == pytest.approx(expected, rel=0.01)
    assert first_crossing(time, voltage, LEVEL, "falling") is None


def test_falling_crossing_of_discharging_node():
    time = np.linspace(0, 6 * TAU, 61)
    voltage = VDD * np.exp(-time / TAU)
    expected = TAU * np.log(VDD / LEVEL)
    assert first_crossing(time, voltage, LEVEL, "falling") == pytest.approx(expected, rel=0.01)
    assert first_crossing(time, voltage, LEVEL, "rising") is None


def test_first_crossing_in_each_direction():
    period = 1e-6
    time = np.linspace(0, 2 * period, 193)
    voltage = np.sin(2 * np.pi * time / period)
    assert first_crossing(time, voltage, 0.5, "rising") == pytest.approx(period / 12, rel=0.01)
    assert first_crossing(time, voltage, 0.5, "falling") == pytest.approx(5 * period / 12, rel=0.01)


@pytest.mark.parametrize(
    "time, voltage, direction",
    [
        ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], "rising"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "rising"),
        ([0.0, 1.0], [0.0, 2.0, 3.0], "rising"),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], "up"),
    ],
)
def test_crossing_rejects_bad_waveform(time, voltage, direction):
    with pytest.raises(MeasurementError):
        first_crossing(time, voltage, 1.5, direction)


def test_hold_times_start_at_first_point():
    start = 1e-3
    time = start + np.linspace(0, 10e-6, 101)
    ramps = [0.3e6 * (cell + 1) * (time - start) for cell in range(16)]
    ramps[0] = 0.1e6 * (time - start)
    nodes = [ramp if cell % 2 == 0 else np.full_like(time, VDD) for cell, ramp in enumerate(ramps)]
    names = ["time"] + [f"xcell{cell}.sn" for cell in range(16)]
    raw = RawFile(Path("ramps.raw"), "", "", names, np.column_stack([time] + nodes))

    levels = [LEVEL + 0.01 * cell for cell in range(16)]
    holds = {hold.cell: hold for hold in hold_times(raw, levels, "rising")}
    assert sorted(holds) == list(range(0, 16, 2))
    assert holds[4].seconds == pytest.approx(1.24 / (0.3e6 * 5), rel=1e-9)
    assert holds[6].seconds == pytest.approx(1.26 / (0.3e6 * 7), rel=1e-9)
    assert not holds[4].censored
    assert holds[0].censored and holds[0].seconds == pytest.approx(10e-6, rel=1e-9)
    assert all(hold.censored for hold in hold_times(raw, levels, "falling"))


def test_each_cell_is_timed_to_its_own_level():
    # two cells decaying alike from vdd, with levels 0.6 and 1.2 V
    time = np.linspace(0, 10e-6, 1001)
    decay = VDD * np.exp(-time / TAU)
    names = ["time"] + [f"xcell{cell}.sn" for cell in range(16)]
    raw = RawFile(Path("decay.raw"), "", "", names, np.column_stack([time] + [decay] * 16))
    levels = [1.2] * 16
    levels[3] = 0.6

    holds = {hold.cell: hold for hold in hold_times(raw, levels, "falling")}
    assert holds[3].seconds == pytest.approx(TAU * np.log(VDD / 0.6), rel=1e-3)
    assert holds[5].seconds == pytest.approx(TAU * np.log(VDD / 1.2), rel=1e-3)
    assert holds[3].start == pytest.approx(VDD)


def test_extracted_node_names_are_read():
    time = np.linspace(0, 10e-6, 101)
    names = ["time"] + [f"v(xcol.xcell{cell}_sn)" for cell in range(16)]
    values = np.column_stack([time] + [np.full_like(time, VDD) for _ in range(16)])
    raw = RawFile(Path("extracted.raw"), "", "", names, values)
    assert [hold.cell for hold in hold_times(raw, [LEVEL] * 16, "falling")] == list(range(16))


# worst-case picks

def test_worst_does_not_depend_on_order():
    holds = [Hold(4, 7e-6, False, "a"), Hold(11, 3e-6, False, "a"), Hold(2, 5e-6, False, "b")]
    assert worst(holds) == worst(holds[::-1]) == holds[1]


@pytest.mark.parametrize(
    "zero_offset, one_offset, worst_cell, worst_state", [(20, 30, 9, 0), (40, 30, 13, 1)]
)
def test_figures_do_not_depend_on_order(zero_offset, one_offset, worst_cell, worst_state):
    zeros = [Hold(cell, (zero_offset + (5 * cell + 3) % 16) * 1e-6, False, "a", 0.01 * cell) for cell in range(16)]
    ones = [Hold(cell, (one_offset + (7 * cell + 5) % 16) * 1e-6, False, "b", 1.7 + 0.01 * cell) for cell in range(16)]
    levels = {cell: 1.0 + 0.01 * ((3 * cell + 4) % 16) for cell in range(16)}
    reversed_levels = dict(reversed(list(levels.items())))

    forward = figures(zeros, ones, levels)
    assert figures(zeros[::-1], ones[::-1], reversed_levels) == forward
    assert forward["worst_cell"] == worst_cell
    assert forward["worst_state"] == worst_state
    assert forward["worst_cell_level_v"] == levels[worst_cell]
    assert forward["retention_zero_us"] == pytest.approx(zero_offset)
    assert forward["retention_one_us"] == pytest.approx(one_offset)
    assert forward["retention_us"] == pytest.approx(min(zero_offset, one_offset))
    assert forward["level_lowest_v"] == pytest.approx(1.0)
    assert forward["level_highest_v"] == pytest.approx(1.15)
    assert forward["written_zero_highest_v"] == pytest.approx(0.15)
    assert forward["written_one_lowest_v"] == pytest.approx(1.7)


def test_equal_worst_goes_to_lower_cell_then_state_zero():
    zeros = [Hold(cell, 50e-6, False, "a", 0.0) for cell in range(16)]
    ones = [Hold(cell, 50e-6, False, "b", 1.8) for cell in range(16)]
    levels = dict.fromkeys(range(16), 1.1)
    assert figures(zeros, ones, levels)["worst_state"] == 0
    assert figures(ones[::-1], zeros[::-1], levels)["worst_cell"] == 0


def test_cell_timed_twice_fails():
    zeros = [Hold(cell, 50e-6, False, "a", 0.0) for cell in range(16)] + [Hold(4, 60e-6, False, "a", 0.0)]
    ones = [Hold(cell, 50e-6, False, "b", 1.8) for cell in range(16)]
    with pytest.raises(MeasurementError, match="more than once"):
        figures(zeros, ones, dict.fromkeys(range(16), 1.1))


def test_cell_never_timed_fails(run_folder):
    shutil.copy(run_folder / "hold_vdd.raw", run_folder / "hold_gnd.raw")
    with pytest.raises(MeasurementError, match="never timed"):
        measure_folder(run_folder)


# bad inputs

def test_missing_raw_file_fails(run_folder, capsys):
    (run_folder / "hold_gnd.raw").unlink()
    assert main([str(run_folder)]) != 0
    assert "hold_gnd.raw" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["hold_vdd.raw", "hold_gnd.raw"])
@pytest.mark.parametrize("cut", [3, 12, 4000, 40000])
def test_truncated_raw_file_fails(run_folder, name, cut):
    path = run_folder / name
    content = path.read_bytes()
    path.write_bytes(content[: len(content) - cut])
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(path)


def test_truncated_run_fails_the_command(run_folder, capsys):
    path = run_folder / "hold_gnd.raw"
    path.write_bytes(path.read_bytes()[:-800])
    assert main([str(run_folder)]) != 0
    assert "truncated" in capsys.readouterr().err


@pytest.mark.parametrize(
    "name, old, new",
    [
        ("hold_vdd.raw", "No. Points: {points}", "No. Points: {points}x"),
        ("hold_vdd.raw", "No. Variables: 19", "No. Variables: 20"),
        ("hold_vdd.raw", "Flags: real", "Flags: complex"),
        ("hold_vdd.raw", "Flags: real\n", ""),
        ("hold_vdd.raw", "Variables:\n", "Variables\n"),
        ("hold_vdd.raw", "\t5\tv(", "\t6\tv("),
        ("hold_vdd.raw", "Values:", "Value:"),
        ("hold_gnd.raw", "No. Points: {points}", "No. Points: {more}"),
        ("hold_gnd.raw", "No. Points: {points}", "No. Points: {fewer}"),
        ("hold_gnd.raw", "Binary:", "Binary"),
    ],
)
def test_garbled_header_fails(run_folder, name, old, new):
    path = run_folder / name
    points = int(re.search(rb"No. Points: (\d+)", path.read_bytes()).group(1))
    counts = {"points": points, "more": points + 1, "fewer": points - 1}
    edit(path, old.format(**counts), new.format(**counts))
    with pytest.raises(MeasurementError):
        read_raw(run_folder / name)


def test_missing_vector_fails(run_folder):
    edit(run_folder / "hold_gnd.raw", "xcell5.sn", "xcell5.sx")
    with pytest.raises(MeasurementError, match=r"missing vectors for cells \[5\]"):
        measure_folder(run_folder)


def test_value_that_is_not_finite_fails(run_folder):
    edit(run_folder / "hold_vdd.raw", "\t1.799999820000018e-07\n", "\tnan\n")
    with pytest.raises(MeasurementError, match="not finite"):
        read_raw(run_folder / "hold_vdd.raw")


def test_levels_are_read_per_cell(tmp_path):
    levels = [(cell, 0.85 + 0.02 * cell) for cell in range(16)]
    (tmp_path / "run.log").write_text("other = 1\n" + level_log(levels[::-1]) + "decision_level_lowest_v = 0.85\n")
    assert decision_levels(tmp_path / "run.log") == pytest.approx(dict(levels))


GOOD_LEVELS = [(cell, 1.0 + 0.01 * cell) for cell in range(16)]


@pytest.mark.parametrize(
    "log",
    [
        "",
        "decision_level_v = 0.9\n",
        level_log(GOOD_LEVELS[:7] + GOOD_LEVELS[8:]),
        level_log(GOOD_LEVELS[:-1]) + "decision_level_v15 =\n",
        level_log(GOOD_LEVELS[:-1]) + "decision_level_v15 = failed\n",
        level_log(GOOD_LEVELS[:-1]) + "decision_level_v15 = nan\n",
        level_log(GOOD_LEVELS[:-1]) + "decision_level_v15 = 1.1e+0x\n",
        level_log(GOOD_LEVELS) + "decision_level_v2 = 1.0\n",
        level_log(GOOD_LEVELS) + "decision_level_v16 = 1.0\n",
        level_log(GOOD_LEVELS) + "decision_level_vx = 1.0\n",
        level_log(GOOD_LEVELS) + "no decision level for cell 4: its bracket is pinned at a rail\n",
        level_log(GOOD_LEVELS)[:-25],
    ],
    ids=[
        "empty", "single level", "cell without level", "no value", "word", "nan", "garbled number",
        "cell twice", "cell out of range", "no cell number", "pinned", "truncated",
    ],
)
def test_bad_decision_level_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasurementError):
        decision_levels(tmp_path / "run.log")


def test_missing_level_fails_the_command(run_folder, capsys):
    edit(run_folder / "run.log", "decision_level_v9 =", "decision_level_v9 :")
    assert main([str(run_folder)]) != 0
    assert "[9]" in capsys.readouterr().err


# tracking ratio

def monitor_raws(t_m_one, t_m_zero, length=4e-3):
    """Hold runs whose monitors decay exponentially to their levels at known times."""
    time = 30e-9 + np.linspace(0, length, 40001)
    elapsed = time - time[0]
    levels = {"m1": 0.9, "m0": 0.85}
    tau_one = t_m_one / np.log(VDD / levels["m1"])
    tau_zero = t_m_zero / np.log(VDD / (VDD - levels["m0"]))
    one = VDD * np.exp(-elapsed / tau_one)
    zero = VDD * (1 - np.exp(-elapsed / tau_zero))
    names = ["time", "v(xmon.sn16)", "v(xmon.sn17)"]
    # each run writes both monitors with its word and times the one that decays
    raws = {
        "hold_vdd.raw": RawFile(Path("hold_vdd.raw"), "", "", names, np.column_stack([time, 0 * time, zero])),
        "hold_gnd.raw": RawFile(Path("hold_gnd.raw"), "", "", names, np.column_stack([time, one, VDD + 0 * time])),
    }
    return raws, levels


def holds_with_weakest(seconds, source, start):
    """Sixteen holds whose weakest is at cell 5, the others 10% to 160% longer."""
    return [Hold(cell, seconds * (1 + 0.1 * ((cell + 11) % 16)), False, source, start) for cell in range(16)]


@pytest.mark.parametrize("one_ratio, zero_ratio", [(2.0, 3.0), (3.0, 1.25)])
def test_track_ratio_of_known_trips(one_ratio, zero_ratio):
    # 1.5 (60 + 5 + 10 + 0.8) us = 113.7 us for the 1, 1.5 (700 + 80 + 10 + 0.8) us = 1186.2 us for the 0
    raws, levels = monitor_raws(60e-6, 700e-6)
    ones = holds_with_weakest(113.7e-6 * one_ratio, "hold_gnd.raw", VDD)
    zeros = holds_with_weakest(1186.2e-6 * zero_ratio, "hold_vdd.raw", 0.0)
    found, notes = track_figures(zeros, ones, levels, raws)
    assert not notes
    assert found["t_m_one_us"] == pytest.approx(60, rel=1e-4)
    assert found["t_m_zero_us"] == pytest.approx(700, rel=1e-4)
    assert found["track_ratio_one"] == pytest.approx(one_ratio, rel=1e-4)
    assert found["track_ratio_zero"] == pytest.approx(zero_ratio, rel=1e-4)
    assert found["track_ratio"] == pytest.approx(min(one_ratio, zero_ratio), rel=1e-4)
    assert found["monitor_one_written_v"] == pytest.approx(VDD)


def test_track_ratio_does_not_depend_on_order():
    raws, levels = monitor_raws(60e-6, 700e-6)
    ones = holds_with_weakest(200e-6, "hold_gnd.raw", VDD)
    zeros = holds_with_weakest(2000e-6, "hold_vdd.raw", 0.0)
    forward, _ = track_figures(zeros, ones, levels, raws)
    assert track_figures(zeros[::-1], ones[::-1], dict(reversed(list(levels.items()))), raws)[0] == forward
    assert forward["track_ratio_one"] == pytest.approx(200 / 113.7, rel=1e-4)


def test_longest_wait_counts_the_standby_multiple_for_a_zero_alone():
    assert tracking.longest_wait(60e-6, 1) == pytest.approx(75.8e-6, rel=1e-12)
    assert tracking.longest_wait(700e-6, 0) == pytest.approx(790.8e-6, rel=1e-12)
    with pytest.raises(ValueError):
        tracking.longest_wait(60e-6, 2)


def track_case():
    raws, levels = monitor_raws(60e-6, 700e-6)
    ones = holds_with_weakest(200e-6, "hold_gnd.raw", VDD)
    zeros = holds_with_weakest(2000e-6, "hold_vdd.raw", 0.0)
    return zeros, ones, levels, raws


def test_monitor_that_never_trips_gives_no_ratio():
    zeros, ones, levels, raws = track_case()
    short, _ = monitor_raws(60e-6, 700e-6, length=500e-6)
    raws["hold_vdd.raw"] = short["hold_vdd.raw"]
    found, notes = track_figures(zeros, ones, levels, raws)
    assert "track_ratio" not in found and "track_ratio_zero" not in found and "t_m_zero_us" not in found
    assert found["track_ratio_one"] == pytest.approx(200 / 113.7, rel=1e-4)
    assert len(notes) == 1 and "M0 never reached its level" in notes[0]


def test_monitor_written_past_its_level_gives_no_ratio():
    zeros, ones, levels, raws = track_case()
    raws["hold_gnd.raw"].values[:, 1] = 0.0
    found, notes = track_figures(zeros, ones, levels, raws)
    assert "track_ratio" not in found and "t_m_one_us" not in found and "t_m_zero_us" in found
    assert len(notes) == 1 and "M1 starts at" in notes[0]


def test_monitor_without_level_or_vector_gives_no_ratio():
    zeros, ones, levels, raws = track_case()
    found, notes = track_figures(zeros, ones, {"m0": levels["m0"]}, raws)
    assert "track_ratio" not in found and "no level for monitor M1" in notes[0]
    gnd = raws["hold_gnd.raw"]
    raws["hold_gnd.raw"] = RawFile(gnd.path, "", "", ["time", "v(xmon.sn17)"], gnd.values[:, [0, 2]])
    found, notes = track_figures(zeros, ones, levels, raws)
    assert "track_ratio" not in found and "row 16" in notes[0]


@pytest.mark.parametrize("log", [
    "monitor_level_m1_v = nan\n",
    "monitor_level_m0_v = 0.8\nmonitor_level_m0_v = 0.81\n",
    "monitor_level_m1_v = 1,0\n",
])
def test_bad_monitor_level_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasurementError):
        monitor_levels(tmp_path / "run.log")


def test_missing_monitor_prints_the_array_figures_without_a_ratio(run_folder, capsys):
    edit(run_folder / "run.log", "monitor_level_m0_v", "monitor_level_mx_v")
    assert main([str(run_folder)]) == 0
    out = capsys.readouterr().out
    measured = figure_lines(out)
    assert "retention_us" in measured and "track_ratio" not in measured and "t_m_zero_us" not in measured
    assert "no track_ratio: the search found no level for monitor M0" in out


# end to end

def test_retention_command_on_rc_column(hold_runs):
    result = subprocess.run(
        [sys.executable, "-m", "measure.retention"],
        cwd=REPO,
        env={**os.environ, "SIGNOFF_DIR": str(hold_runs)},
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 0, result.stderr

    measured = figure_lines(result.stdout)
    expected = expected_figures()
    assert measured.keys() == expected.keys()
    assert measured["worst_cell"] == expected["worst_cell"]
    for name in expected:
        assert measured[name] == pytest.approx(expected[name], rel=2e-3, abs=1e-3), name

    notes = [line for line in result.stdout.splitlines() if "never crossed" in line]
    assert len(notes) == 2
    assert "hold_vdd.raw" in notes[0] and "hold_gnd.raw" in notes[1]
    assert all(" = " not in note for note in notes)


def test_retention_command_fails_without_run_log(run_folder):
    (run_folder / "run.log").unlink()
    result = subprocess.run(
        [sys.executable, "-m", "measure.retention", str(run_folder)],
        cwd=REPO,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode != 0
    assert "run.log" in result.stderr
    assert " = " not in result.stdout
