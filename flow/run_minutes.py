#!/usr/bin/env python3
"""Minutes of each bench in a sign-off run folder, from its runs' file times.

Every run (a bench at one corner, level or mismatch sample) has a folder of its own under
build/signoff/NAME/ and runs one ngspice thread at a time, so the time from its first file to its
last is its run time, close to its CPU time; a file copied in with an older time does not count. Prints one line per bench, the sum of its runs, the longest run and
the number of runs, then the total.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_folders(root):
    """Folders that hold a run.log (a deck) or a command.log (a command bench), each one run."""
    logs = list(root.rglob("run.log")) + list(root.rglob("command.log"))
    return sorted({log.parent for log in logs})


def run_seconds(folder):
    """From the run's command file, written as it starts, to its last file. Files copied into the
    folder keep their own older times (the controller's compiled netlist, from the build), so the
    start is the command file's time where there is one."""
    times = {path.name: path.stat().st_mtime for path in folder.iterdir() if path.is_file()}
    starts = [stamp for name, stamp in times.items() if name.endswith(".log.cmd")]
    start = min(starts) if starts else min(times.values())
    return max(times.values()) - start


def bench_of(folder, root):
    """The bench's name: the folder below 'spec' (or below the run folder's root)."""
    parts = folder.relative_to(root).parts
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        return parts[parts.index("spec") + 1]
    return parts[0]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="a sign-off run folder, build/signoff/NAME")
    options = parser.parse_args(arguments)
    if not options.folder.is_dir():
        print(f"run_minutes: no folder {options.folder}", file=sys.stderr)
        return 1
    folders = run_folders(options.folder)
    if not folders:
        print(f"run_minutes: no runs under {options.folder}", file=sys.stderr)
        return 1
    totals = defaultdict(float)
    longest = defaultdict(float)
    counts = defaultdict(int)
    for folder in folders:
        bench = bench_of(folder, options.folder)
        seconds = run_seconds(folder)
        totals[bench] += seconds
        longest[bench] = max(longest[bench], seconds)
        counts[bench] += 1
    print(f"{'bench':<16} {'run min':>8} {'longest':>8} {'runs':>5}")
    for bench in sorted(totals, key=totals.get, reverse=True):
        print(f"{bench:<16} {totals[bench] / 60:8.1f} {longest[bench] / 60:8.1f} {counts[bench]:5d}")
    print(f"{'all':<16} {sum(totals.values()) / 60:8.1f} {max(longest.values()) / 60:8.1f} "
          f"{sum(counts.values()):5d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
