"""Minutes of every bench in the signoff run folders, for the CPU budget.

Each ngspice run and each command bench runs on one thread in its own folder, so
the span from the first file written there to the last is the time of that run. The
sum is wall time on a loaded core, which is close to the CPU time when signoff runs
no more jobs than there are cores.
"""

import sys
from collections import defaultdict
from pathlib import Path


def run_folders(top):
    """Folders in which signoff started one run: each holds the run's own log."""
    return sorted({log.parent for log in top.rglob("run.log")})


def span_seconds(folder):
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(stamps) - min(stamps)


def bench_of(folder, top):
    """Configuration, group and bench of a run folder, as the path below the top gives them."""
    parts = folder.relative_to(top).parts
    return "/".join(parts[:-1]) if len(parts) > 1 else parts[0]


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
