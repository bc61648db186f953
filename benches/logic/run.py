"""Logic bench of coop_ctrl: the cocotb bench, and the reset test on the RTL and the routed netlist."""

import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))

from reference import STANDBY_MULTIPLE  # noqa: E402
from results import (ResultError, bench_mismatches, cocotb_failures,  # noqa: E402
                     reset_counts, routed_netlist)

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_VERILOG = KIT_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_MODELS = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": "#0"}
CONTROLLER = ROOT / "rtl/coop_ctrl.sv"


def tail(path, lines=40):
    text = Path(path).read_text(errors="replace").splitlines() if Path(path).is_file() else []
    return "\n".join(text[-lines:])


def cocotb_bench(out):
    from cocotb_tools.runner import get_runner

    summary = out / "logic_summary.jsonl"
    summary.unlink(missing_ok=True)
    log = out / "cocotb.log"
    runner = get_runner("icarus")
    runner.build(sources=[HERE / "harness.sv", CONTROLLER, *KIT_MODELS],
                 hdl_toplevel="logic_harness", build_dir=out / "cocotb_build",
                 defines={**DEFINES, "STANDBY_MULTIPLE": STANDBY_MULTIPLE},
                 build_args=["-g2012"], always=True,
                 log_file=out / "cocotb_build.log")
    # The runner hands its own sys.path to the simulator as PYTHONPATH, which is
    # how the bench finds its modules here.
    results = runner.test(test_module="controller_bench", hdl_toplevel="logic_harness",
                          build_dir=out / "cocotb_build", test_dir=out, seed=1,
                          extra_env={"LOGIC_SUMMARY": str(summary)}, log_file=log)
    try:
        names, failed = cocotb_failures(results)
    except ResultError:
        print(tail(log))
        raise
    mismatches, entries = bench_mismatches(summary)
    for name, entry in entries.items():
        for note in entry.get("notes", []):
            print(f"{name}: {note}")
        if entry["mismatches"]:
            print(f"{name}: {entry['mismatches']} mismatches")
    unfinished = [name for name in names if name not in entries]
    for name in unfinished:
        print(f"{name}: ended without its summary")
    if failed:
        print(tail(log))
    print(f"cocotb: {len(names)} tests, {len(failed)} failed ({', '.join(failed) or 'none'}), "
          f"{len(unfinished)} without a summary, {mismatches} mismatches")
    return len(failed) + len(unfinished) + mismatches


def reset_test(out, label, design):
    """Unknown output bits and wrong values of the reset test on one design."""
    image = out / f"reset_{label}.vvp"
    defines = [f"-D{key}={value}" for key, value in DEFINES.items()]
    build = subprocess.run(["iverilog", "-g2012", *defines, "-s", "reset_tb", "-o", str(image),
                            str(HERE / "reset_tb.sv"), str(design), *map(str, KIT_MODELS)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ResultError(f"reset test on the {label} did not compile:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (out / f"reset_{label}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResultError(f"reset test on the {label} ended with code {run.returncode}")
    samples, unknown, wrong, early = reset_counts(run.stdout)
    for line in run.stdout.splitlines():
        if line.startswith("reset_tb: ") and not line.startswith("reset_tb: done"):
            # no other line may read as a figure
            print(f"{label}: {line[len('reset_tb: '):]}".replace(" = ", ": "))
    print(f"reset test on the {label}: {samples} samples, {unknown} unknown or floating bits, "
          f"{wrong} wrong values; the {early} unknown WBL bits before the first rising edge "
          "are printed and not counted, because the reset rule asks for a rising edge "
          "with reset_n low")
    return unknown, wrong


def routed(out):
    """The netlist of the controller's own detailed route, in this run's folder."""
    script = ROOT / "flow/run.sh"
    if not script.is_file():
        raise ResultError("flow/run.sh is missing, so there is no netlist to test")
    flow = out / "flow"
    run = subprocess.run(["bash", str(script), "netlist", str(flow)], capture_output=True,
                         text=True, cwd=ROOT)
    (out / "flow.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResultError(f"flow/run.sh netlist ended with code {run.returncode}:\n"
                          f"{run.stderr[-2000:]}")
    return routed_netlist(flow)


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        failures = cocotb_bench(out)
        unknown = 0
        for label, design in (("rtl", CONTROLLER), ("routed netlist", None)):
            if design is None:
                design = routed(out)
            bits, wrong = reset_test(out, label.replace(" ", "_"), design)
            unknown += bits
            failures += wrong
    except Exception as error:
        print(f"the logic bench did not run to its end: {error}")
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
