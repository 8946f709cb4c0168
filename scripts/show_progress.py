#!/usr/bin/env python3
"""Long command with the progress of its whole-circuit runs"""

import argparse
import subprocess
import sys
import time
from pathlib import Path

INTERVAL = 30.0


def latest_progress(folder):
    """The newest progress line under a run folder, with the log it came from."""
    newest = None
    for log in Path(folder).glob("**/command.log"):
        lines = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("progress:")]
        if lines and (newest is None or log.stat().st_mtime > newest[0]):
            newest = (log.stat().st_mtime, log.parent, lines[-1])
    return newest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder whose command logs are watched")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the command, after --")
    arguments = parser.parse_args()
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command:
        sys.exit("no command given")

    # Print each new progress line while the command runs
    started = time.monotonic()
    process = subprocess.Popen(command)
    shown = None
    while process.poll() is None:
        try:
            process.wait(timeout=INTERVAL)
        except subprocess.TimeoutExpired:
            pass
        found = latest_progress(arguments.folder)
        if found and found[1:] != shown:
            shown = found[1:]
            folder, line = shown
            minutes = (time.monotonic() - started) / 60
            print(f"[{minutes:5.1f} min] {folder.parent.name} {folder.name}: {line[len('progress:'):].strip()}",
                  flush=True)
    sys.exit(process.returncode)


if __name__ == "__main__":
    main()
