"""Minutes of every bench in the signoff run folders, for the CPU budget.

signoff writes a `NAME.log.cmd` into a folder as it starts a tool there, and every
ngspice run and command bench runs on one thread. So a folder that holds such a file,
and has no folder below it that does, is one run, and the time from its first command
file to the last file written below it is that run's time. The sum is wall time on a
loaded core, which is close to the CPU time when signoff runs no more jobs than there
are cores. A fault's runs are listed under the fault.
"""

import sys
from collections import defaultdict
from pathlib import Path


def commands(folder):
    return [path for path in folder.glob("*.log.cmd") if path.is_file()]


def run_folders(top):
    """Folders where signoff started a tool, and no folder below them where it did."""
    started = {path.parent for path in top.rglob("*.log.cmd")}
    return sorted(folder for folder in started
                  if not any(other != folder and folder in other.parents for other in started))


def span_seconds(folder):
    # lstat: a link to a shared image (the cosimulation) carries the image's own time
    start = min(path.lstat().st_mtime for path in commands(folder))
    end = max(path.lstat().st_mtime for path in folder.rglob("*"))
    return max(end - start, 0.0)


def bench_of(folder, top):
    parts = folder.relative_to(top).parts
    name = "/".join(parts[:-1]) if len(parts) > 1 else parts[0]
    return name.replace("/run/spec/", ": ").replace("/spec/", "/")


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py FOLDER (e.g. build/signoff)", file=sys.stderr)
        return 2
    top = Path(argv[1])
    folders = run_folders(top) if top.is_dir() else []
    if not folders:
        print(f"bench_times: no run folder under {top}", file=sys.stderr)
        return 1

    minutes = defaultdict(float)
    runs = defaultdict(int)
    for folder in folders:
        name = bench_of(folder, top)
        minutes[name] += span_seconds(folder) / 60
        runs[name] += 1

    width = max(len(name) for name in minutes)
    print(f"{'bench':<{width}}  runs  minutes")
    for name in sorted(minutes, key=minutes.get, reverse=True):
        print(f"{name:<{width}}  {runs[name]:>4}  {minutes[name]:7.1f}")
    print(f"{'all runs':<{width}}  {sum(runs.values()):>4}  {sum(minutes.values()):7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
