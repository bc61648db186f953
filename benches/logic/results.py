"""Readers of what the logic bench's simulations leave behind."""

import json
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ResultError(Exception):
    """Input missing or unreadable. Raised rather than returning zero, so a
    simulation that did not run never reads as a pass."""


def cocotb_failures(results_xml):
    """Names of the tests run and of those failed in a cocotb results file. A
    skipped test counts as failed."""
    path = Path(results_xml)
    if not path.is_file():
        raise ResultError(f"no cocotb results at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultError(f"unreadable cocotb results {path}: {error}") from error
    cases = list(root.iter("testcase"))
    if not cases:
        raise ResultError(f"cocotb results {path} hold no test")
    names = [case.get("name", "") for case in cases]
    failed = [case.get("name", "") for case in cases
              if any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))]
    return names, failed


def bench_mismatches(summary_file):
    """Reference mismatches from the bench's summary, one line a test, and
    the entries by test."""
    path = Path(summary_file)
    if not path.is_file():
        raise ResultError(f"no bench summary at {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            name = entry["test"]
            mismatches = int(entry["mismatches"])
        except (ValueError, KeyError, TypeError) as error:
            raise ResultError(f"{path}:{number}: unreadable line") from error
        if mismatches < 0 or name in found:
            raise ResultError(f"{path}:{number}: bad entry for {name}")
        found[name] = entry
    return sum(entry["mismatches"] for entry in found.values()), found


RESET_TOTALS = re.compile(r"^reset_tb: samples = (\d+), unknown bits = (\d+), "
                          r"wrong values = (\d+)$")
RESET_EARLY = re.compile(r"^reset_tb: unknown wbl_data bits before the first rising edge = (\d+)$")
RESET_OUTPUT = re.compile(r"^reset_tb: (\w+): (\d+) unknown bits, (\d+) wrong values$")
OUTPUTS = ("busy", "read_go", "write_row", "read_row", "wbl_data", "read_data")


def reset_counts(log_text):
    """Samples, unknown output bits and wrong values from a reset test's log,
    and the unknown WBL bits before the first rising edge. Every output of the
    controller must have its own line."""
    lines = log_text.splitlines()
    if "reset_tb: done" not in lines:
        raise ResultError("the reset test did not finish")

    def matches(pattern):
        return [match for match in map(pattern.match, lines) if match]

    totals = matches(RESET_TOTALS)
    early = matches(RESET_EARLY)
    if len(totals) != 1 or len(early) != 1:
        raise ResultError("the reset test's totals are missing or repeated")
    named = [match.group(1) for match in matches(RESET_OUTPUT)]
    if sorted(named) != sorted(OUTPUTS):
        raise ResultError(f"the reset test judged {', '.join(named) or 'no output'}, "
                          f"not each of {', '.join(OUTPUTS)} once")
    samples, unknown, wrong = (int(value) for value in totals[0].groups())
    if samples == 0:
        raise ResultError("the reset test took no sample")
    return samples, unknown, wrong, int(early[0].group(1))


def routed_netlist(flow_dir):
    """The netlist that flow/run.sh writes from the detailed route's database."""
    path = Path(flow_dir) / "results/sky130hd/coop_ctrl/base/5_2_route.v"
    if not path.is_file() or path.stat().st_size == 0:
        raise ResultError(f"the flow left no routed netlist at {path}")
    return path
