"""Logic bench of coop_ctrl: the cocotb bench, and the reset test on RTL and netlist."""

import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))

from results import (ResultError, bench_mismatches, cocotb_failures,  # noqa: E402
                     flow_netlist, reset_counts)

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
                 defines=DEFINES, build_args=["-g2012"], always=True,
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
    for name in names:
        if name not in entries:
            print(f"{name}: ended without its summary")
    if failed:
        print(tail(log))
    print(f"cocotb: {len(names)} tests, {len(failed)} failed ({', '.join(failed) or 'none'}), "
          f"{mismatches} mismatches")
    return len(failed) + mismatches


def reset_test(out, label, design):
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
    samples, unknown, early = reset_counts(run.stdout)
    for line in run.stdout.splitlines():
        if " unknown bits at " in line:
            print(f"{label}: {line}")
    print(f"reset test on the {label}: {samples} samples, {unknown} unknown or floating bits; "
          f"{early} unknown bits before the first rising edge, which is not judged")
    return unknown


def synthesised_netlist(out):
    script = ROOT / "flow/run.sh"
    if not script.is_file():
        raise ResultError("flow/run.sh is missing, so there is no netlist to test")
    synth = out / "synth"
    run = subprocess.run(["bash", str(script), "synth", str(synth)], capture_output=True,
                         text=True, cwd=ROOT)
    (out / "synth.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResultError(f"flow/run.sh synth ended with code {run.returncode}")
    netlist = flow_netlist(run.stdout)
    if not netlist.is_absolute():
        netlist = ROOT / netlist
    return netlist


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    complete = True

    try:
        failures = cocotb_bench(out)
        print(f"failures = {failures}")
    except Exception as error:
        print(f"the cocotb bench did not run to its end: {error}")
        complete = False

    unknown = 0
    try:
        unknown += reset_test(out, "rtl", CONTROLLER)
        unknown += reset_test(out, "netlist", synthesised_netlist(out))
        print(f"reset_unknowns = {unknown}")
    except ResultError as error:
        print(f"the reset test did not run to its end: {error}")
        complete = False

    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
