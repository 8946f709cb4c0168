#!/usr/bin/env python3
"""Minutes per bench of a sign-off run, from its run folders"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# Each run of a bench has a folder of its own, in which signoff writes the
# command line (a .cmd file) when the run starts. The run's last file is
# written when it ends. One run takes one core, so its wall time is its CPU
# time on a machine that runs no more than a run a core.


def run_minutes(folder):
    """Wall minutes of one run folder: first command line to last file."""
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    if not starts:
        return None
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return max(end - min(starts), 0.0) / 60


def bench_minutes(run):
    """{(part, bench): [minutes of each run]} under a run's spec and faults folders."""
    found = defaultdict(list)
    for part in ("spec", "faults"):
        folders = sorted({cmd.parent for cmd in (Path(run) / part).glob("**/*.cmd")})
        for folder in folders:
            minutes = run_minutes(folder)
            if minutes is not None and folder.parent.name not in ("spec", "faults"):
                found[(part, folder.parent.name)].append(minutes)
    return dict(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sign-off run folder, such as build/signoff/aresma")
    arguments = parser.parse_args()
    if not (Path(arguments.run) / "spec").is_dir():
        sys.exit(f"{arguments.run} holds no spec folder of a sign-off run")
    table = bench_minutes(arguments.run)
    if not table:
        sys.exit(f"no run folders under {arguments.run}")

    # Print the largest first
    total = 0.0
    print("| Part | Bench | Runs | Minutes per run (mean, longest) | Minutes in all |")
    print("|---|---|---|---|---|")
    for (part, bench), minutes in sorted(table.items(), key=lambda item: -sum(item[1])):
        total += sum(minutes)
        print(f"| {part} | {bench} | {len(minutes)} | {sum(minutes) / len(minutes):.1f}, {max(minutes):.1f} "
              f"| {sum(minutes):.0f} |")
    print(f"| all | | {sum(len(minutes) for minutes in table.values())} | | {total:.0f} |")


if __name__ == "__main__":
    main()
