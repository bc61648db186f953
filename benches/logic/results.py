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


RESET_TOTALS = re.compile(r"^reset_tb: samples = (\d+), unknown bits = (\d+)$")
RESET_EARLY = re.compile(r"^reset_tb: unknown bits before the first rising edge = (\d+)$")


def reset_counts(log_text):
    """Samples and unknown output bits from a reset test's log, and the
    unknown bits before the first rising edge."""
    lines = log_text.splitlines()
    if "reset_tb: done" not in lines:
        raise ResultError("the reset test did not finish")
    totals = [RESET_TOTALS.match(line) for line in lines]
    totals = [match for match in totals if match]
    early = [RESET_EARLY.match(line) for line in lines]
    early = [match for match in early if match]
    if len(totals) != 1 or len(early) != 1:
        raise ResultError("the reset test's totals are missing or repeated")
    samples, unknown = (int(value) for value in totals[0].groups())
    if samples == 0:
        raise ResultError("the reset test took no sample")
    return samples, unknown, int(early[0].group(1))


def flow_netlist(output):
    """The synthesised netlist named on the last line of the flow's output."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise ResultError("the flow printed nothing")
    path = Path(lines[-1])
    if not path.is_file() or path.stat().st_size == 0:
        raise ResultError(f"the flow's last line names no netlist: {lines[-1]}")
    return path
