"""Readers of the logic bench's simulation output."""

import json

import pytest

from benches.logic.results import (ResultError, bench_mismatches, cocotb_failures, reset_counts,
                                   routed_netlist)

RESULTS_XML = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="legal_traffic" classname="controller_bench" time="3.3" />
    <testcase name="rule_breaking_traffic" classname="controller_bench" time="2.4">
      <failure message="3 mismatches" />
    </testcase>
    <testcase name="longest_interval" classname="controller_bench" time="0.0">
      <skipped />
    </testcase>
  </testsuite>
</testsuites>
"""

RESET_LOG = """reset_tb: unknown wbl_data bits before the first rising edge = 16
reset_tb: busy 1 unknown at 51.0 ns
reset_tb: busy: 1 unknown bits, 0 wrong values
reset_tb: read_go: 0 unknown bits, 0 wrong values
reset_tb: write_row: 0 unknown bits, 3 wrong values
reset_tb: read_row: 0 unknown bits, 0 wrong values
reset_tb: wbl_data: 1 unknown bits, 0 wrong values
reset_tb: read_data: 0 unknown bits, 0 wrong values
reset_tb: rows that lost their word = 0
reset_tb: samples = 2586, unknown bits = 2, wrong values = 3
reset_tb: done
"""


def test_cocotb_failures_counts_failed_and_skipped(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS_XML)
    names, failed = cocotb_failures(path)
    assert names == ["legal_traffic", "rule_breaking_traffic", "longest_interval"]
    assert failed == ["rule_breaking_traffic", "longest_interval"]


@pytest.mark.parametrize("text", ["<testsuites><testsuite>", "<testsuites></testsuites>", ""])
def test_cocotb_failures_refuses_a_broken_or_empty_file(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(ResultError):
        cocotb_failures(path)


def test_cocotb_failures_refuses_a_missing_file(tmp_path):
    with pytest.raises(ResultError):
        cocotb_failures(tmp_path / "results.xml")


def test_bench_mismatches_adds_the_tests(tmp_path):
    path = tmp_path / "summary.jsonl"
    path.write_text("\n".join(json.dumps({"test": name, "mismatches": count, "notes": []})
                              for name, count in [("a", 0), ("b", 7), ("c", 2)]) + "\n")
    total, entries = bench_mismatches(path)
    assert total == 9
    assert sorted(entries) == ["a", "b", "c"]


@pytest.mark.parametrize("line", ['{"test": "a", "mismatches": 0',
                                  '{"test": "a"}',
                                  '{"test": "a", "mismatches": -1}'])
def test_bench_mismatches_refuses_a_garbled_line(tmp_path, line):
    path = tmp_path / "summary.jsonl"
    path.write_text(line + "\n")
    with pytest.raises(ResultError):
        bench_mismatches(path)


def test_bench_mismatches_refuses_a_repeated_test(tmp_path):
    path = tmp_path / "summary.jsonl"
    line = json.dumps({"test": "a", "mismatches": 0})
    path.write_text(line + "\n" + line + "\n")
    with pytest.raises(ResultError):
        bench_mismatches(path)


def test_reset_counts_reads_the_totals():
    assert reset_counts(RESET_LOG) == (2586, 2, 3, 16)


@pytest.mark.parametrize("log", [
    RESET_LOG.replace("reset_tb: done\n", ""),
    RESET_LOG.replace("unknown bits = 2", "unknown bits = two"),
    RESET_LOG.replace("samples = 2586", "samples = 0"),
    RESET_LOG.replace(", wrong values = 3", ""),
    RESET_LOG + "reset_tb: samples = 10, unknown bits = 0, wrong values = 0\n",
    RESET_LOG.replace("reset_tb: unknown wbl_data bits before the first rising edge = 16\n", ""),
    "",
])
def test_reset_counts_refuses_an_unfinished_or_garbled_log(log):
    with pytest.raises(ResultError):
        reset_counts(log)


@pytest.mark.parametrize("log", [
    RESET_LOG.replace("reset_tb: read_row: 0 unknown bits, 0 wrong values\n", ""),
    RESET_LOG + "reset_tb: busy: 0 unknown bits, 0 wrong values\n",
])
def test_reset_counts_needs_every_output_once(log):
    with pytest.raises(ResultError):
        reset_counts(log)


def test_routed_netlist_is_the_detailed_route_netlist(tmp_path):
    netlist = tmp_path / "results/sky130hd/coop_ctrl/base/5_2_route.v"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("module coop_ctrl; endmodule\n")
    assert routed_netlist(tmp_path) == netlist


def test_routed_netlist_refuses_a_missing_or_empty_netlist(tmp_path):
    with pytest.raises(ResultError):
        routed_netlist(tmp_path)
    netlist = tmp_path / "results/sky130hd/coop_ctrl/base/5_2_route.v"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("")
    with pytest.raises(ResultError):
        routed_netlist(tmp_path)


# rules for the host and the bench's judge
from benches.logic.reference import (ALL_ONES, Access, Ages, Judge, Outputs,  # noqa: E402
                                     RETENTION_CYCLES, age_bound, catch_up, longest_burst,
                                     stop_cost)


def test_rules_give_the_datasheet_figures():
    assert age_bound(250, 0) == 250 + 16 + 3
    assert catch_up(1, 250) == 2 * 1 + 4
    assert catch_up(10000, 32) == 2 * 31 + 4
    assert longest_burst(250) == 6661
    assert age_bound(250, 6661) == RETENTION_CYCLES
    assert age_bound(250, 6662) > RETENTION_CYCLES
    assert stop_cost(1, 250) == 1 + 250 + 16 + 3
    assert age_bound(20, 0) == age_bound(32, 0)


def idle_outputs(**changes):
    values = dict(busy=0, read_go=0, write_row=0, read_row=0, wbl_data=ALL_ONES, read_data=0)
    values.update(changes)
    return Outputs(**values)


def test_judge_follows_a_refresh_row_through_its_write_back():
    judge = Judge([0x1234] * 16)
    assert judge.step(Access(), idle_outputs(busy=1, read_go=1, read_row=1 << 3), 1) == []
    assert judge.step(Access(), idle_outputs(busy=1, write_row=1 << 3, wbl_data=0x1234), 2) == []
    assert judge.step(Access(), idle_outputs(), 3) == []
    assert judge.counts.refresh_reads == 1 and judge.counts.write_backs == 1


@pytest.mark.parametrize("second", [
    idle_outputs(busy=0, write_row=1 << 3, wbl_data=0x1234),
    idle_outputs(busy=1, write_row=1 << 3, wbl_data=0x1235),
    idle_outputs(busy=1, write_row=1 << 4, wbl_data=0x1234),
    idle_outputs(busy=1, wbl_data=0x0000),
])
def test_judge_finds_a_wrong_busy_word_or_row(second):
    judge = Judge([0x1234] * 16)
    judge.step(Access(), idle_outputs(busy=1, read_go=1, read_row=1 << 3), 1)
    assert judge.step(Access(), second, 2) != []


def test_judge_drops_the_row_that_the_host_writes():
    judge = Judge([0x1234] * 16)
    judge.step(Access(), idle_outputs(busy=1, read_go=1, read_row=1 << 3), 1)
    write = Access(write=True, write_address=3, write_data=0x00ff)
    assert judge.step(write, idle_outputs(busy=1, write_row=1 << 3, wbl_data=0x00ff), 2) == []
    assert judge.step(Access(), idle_outputs(busy=1, write_row=1 << 3, wbl_data=0x00ff), 3) != []


def test_ages_count_a_reset_against_every_row():
    ages = Ages(0, 100)
    ages.stopping(50, 250)
    ages.stopped(52, 250)
    ages.write(0, 100 + stop_cost(3, 250))
    assert ages.over == {}
    ages.write(1, 101 + stop_cost(3, 250))
    assert list(ages.over) == [1]


# tracking mode
import re  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

from benches.logic.reference import (MONITOR_ONE, MONITOR_ZERO, STANDBY_MULTIPLE,  # noqa: E402
                                     SWEEP_CYCLES, Controller, track_bound)
from model import tracking  # noqa: E402

# The bench's modules import each other by their bare names.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/logic"))
from traffic import IDLE, TrackingHost  # noqa: E402

MONITOR_LEVELS = {MONITOR_ONE: 0xFFFF, MONITOR_ZERO: 0x0000}


def test_track_bound_gives_the_sum_in_cycles():
    assert track_bound(250, 3000, 500) == 3000 + 16 * 250 + 500 + 21 + 3
    assert track_bound(250, 3000, 500, traffic=True) == 3000 + 250 + 500 + 21 + 3
    assert track_bound(20, 100, 0, traffic=True) == track_bound(32, 100, 0, traffic=True)
    assert SWEEP_CYCLES <= tracking.SWEEP


def test_controller_default_multiple_is_the_models():
    text = Path("rtl/coop_ctrl.sv").read_text()
    default = re.search(r"parameter int StandbyMultiple = (\d+)", text)
    assert default and int(default.group(1)) == tracking.STANDBY_MULTIPLE == STANDBY_MULTIPLE


def run_idle(controller, cycles, interval, monitor_words=None, start=0):
    """An idle host; the array returns the monitor rows' words for checks.
    Returns each cycle's outputs."""
    words = {**MONITOR_LEVELS, **(monitor_words or {})}
    seen = []
    sensed, last_wbl = 0, 0xFFFF
    for cycle in range(start, start + cycles):
        outputs = controller.step(Access(), True, True, interval, sensed, last_wbl, cycle)
        read = outputs.read_row.bit_length() - 1
        sensed = words.get(read, controller.words[read] if 0 <= read < 16 else 0)
        last_wbl = outputs.wbl_data
        seen.append(outputs)
    return seen


def test_controller_starts_with_a_trip_then_checks_at_both_periods():
    controller = Controller([0x5A5A] * 16, multiple=4)
    seen = run_idle(controller, 1000, 40)
    writes = [(cycle, out.write_row.bit_length() - 1) for cycle, out in enumerate(seen)
              if out.write_row]
    reads = [(cycle, out.read_row.bit_length() - 1) for cycle, out in enumerate(seen)
             if out.read_row]
    assert writes[:3] == [(1, 16), (2, 17), (4, 0)]
    assert [row for _, row in reads[:16]] == list(range(16)) and reads[0][0] == 3
    # The rewrite of row 17 drove WBL low, so the first check, a period after
    # the cycle that follows the sweep's last read, reads both rows; then row 17
    # alone every 4 periods.
    checks = [(cycle, row) for cycle, row in reads[16:]]
    assert checks[:3] == [(19 + 40, 16), (19 + 40 + 1, 17), (19 + 40 + 160, 17)]
    assert all(row == 17 for _, row in checks[2:])
    assert controller.trips == [(0, "start")]
    assert seen[0].busy == 1 and seen[19].busy == 1 and seen[20].busy == 0


@pytest.mark.parametrize("decayed, other", [(MONITOR_ONE, MONITOR_ZERO),
                                            (MONITOR_ZERO, MONITOR_ONE)])
def test_controller_trips_on_either_monitor_row(decayed, other):
    controller = Controller([0x5A5A] * 16, multiple=4)
    wrong = {MONITOR_ONE: 0xFFF7, MONITOR_ZERO: 0x0100}
    run_idle(controller, 70, 40, {decayed: wrong[decayed], other: MONITOR_LEVELS[other]})
    assert [cause for _, cause in controller.trips] == ["start", "check"]
    check_cycle = controller.trips[1][0]
    assert check_cycle == 19 + 40 + (1 if decayed == MONITOR_ONE else 2)


def test_controller_counts_an_unknown_word_as_wrong():
    controller = Controller([0x5A5A] * 16, multiple=4)
    run_idle(controller, 70, 40, {MONITOR_ZERO: -1})
    assert [cause for _, cause in controller.trips] == ["start", "check"]


def test_tracking_host_keeps_its_window():
    import random
    host = TrackingHost(random.Random(5), 30, share=0.9)
    used = [host.next(True) != IDLE for _ in range(2000)]
    window = 30 + SWEEP_CYCLES
    assert max(sum(used[start:start + window]) for start in range(len(used) - window)) == 30
    with pytest.raises(ValueError):
        host.start_burst(30, (True, False))
