import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / ".ci" / "bench_times.py"
spec = importlib.util.spec_from_file_location("bench_times", SCRIPT)
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def write(path, stamp):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (stamp, stamp))


def test_runs_fault_runs_and_links(tmp_path):
    top = tmp_path / "signoff"
    run = top / "coop" / "spec" / "pattern" / "tt"
    write(run / "run.log.cmd", 1000)
    write(run / "run.log", 1000 + 300)
    # a link to an image built long before the run must not stretch its time
    image = tmp_path / "image.vvp"
    write(image, 10)
    (run / "image").symlink_to(image)
    os.utime(run / "image", (1000, 1000), follow_symlinks=False)
    fault = top / "coop" / "faults" / "slip"
    write(fault / "run.log.cmd", 2000)
    write(fault / "run.log", 2900)
    inner = fault / "run" / "spec" / "model" / "ff_hot_sample_1"
    write(inner / "command.log.cmd", 2100)
    write(inner / "command.log", 2100 + 120)

    folders = bench_times.run_folders(top)
    assert folders == sorted([run, inner])
    assert bench_times.span_seconds(run) == pytest.approx(300)
    assert bench_times.span_seconds(inner) == pytest.approx(120)
    assert bench_times.bench_of(run, top) == "coop/pattern"
    assert bench_times.bench_of(inner, top) == "coop/faults/slip: model"


def test_no_run_folder_fails(tmp_path, capsys):
    assert bench_times.main(["bench_times.py", str(tmp_path)]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert bench_times.main(["bench_times.py", str(tmp_path / "missing")]) == 1
