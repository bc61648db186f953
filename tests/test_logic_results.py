"""Readers of the logic bench's simulation output."""

import json

import pytest

from benches.logic.results import (ResultError, bench_mismatches, cocotb_failures, flow_netlist,
                                   reset_counts)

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

RESET_LOG = """reset_tb: unknown bits before the first rising edge = 16
reset_tb: 2 unknown bits at 51.0 ns: busy x read_go 0
reset_tb: samples = 2586, unknown bits = 2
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
    assert reset_counts(RESET_LOG) == (2586, 2, 16)


@pytest.mark.parametrize("log", [
    RESET_LOG.replace("reset_tb: done\n", ""),
    RESET_LOG.replace("unknown bits = 2", "unknown bits = two"),
    RESET_LOG.replace("samples = 2586", "samples = 0"),
    RESET_LOG + "reset_tb: samples = 10, unknown bits = 0\n",
    "",
])
def test_reset_counts_refuses_an_unfinished_or_garbled_log(log):
    with pytest.raises(ResultError):
        reset_counts(log)


def test_flow_netlist_is_the_last_line(tmp_path):
    netlist = tmp_path / "1_2_yosys.v"
    netlist.write_text("module coop_ctrl; endmodule\n")
    assert flow_netlist(f"make synth\n{netlist}\n\n") == netlist


@pytest.mark.parametrize("output", ["", "flow: make synth failed\n"])
def test_flow_netlist_refuses_output_without_a_netlist(output):
    with pytest.raises(ResultError):
        flow_netlist(output)
