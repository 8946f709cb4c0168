#!/usr/bin/env python3
"""Whole-circuit deck with its compare steps capped"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from aresma import wholecircuit  # noqa: E402
from aresma.benchkit import Bench  # noqa: E402

LIBRARY_CELLS = ("clock_buffer", "bootstrap_switch", "sar_dac", "comparator", "compare_timer", "ref_decap", "vdd_decap")

# The kit's device-voltage check prints a line per device and evaluation,
# which the post script counts from run.log.
SOA_LINE = re.compile(r"has exceeded")

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("deck", help="deck under benches/, written as for ngspice -b")
parser.add_argument("--post", help="command that reads the run's files and prints more figures")
arguments = parser.parse_args()
bench = Bench.from_environment()
deck = ROOT / arguments.deck


def include(match):
    """The deck's include, pointed at the project or at this run's own files."""
    name = match[1]
    if name == "sources.spice":
        return bench.includes
    if name == "../rtl/sar_logic_cosim.spice":
        wholecircuit.cosim_with_kit_delay(bench)
        return '.include "sar_logic_cosim.spice"'
    path = (deck.parent / name).resolve()
    if path.parent == ROOT / "circuits" and path.stem in LIBRARY_CELLS:
        return f"* {path.stem} comes from the bench's netlist"
    if not path.is_file():
        sys.exit(f"{arguments.deck} includes {name}, which is missing")
    return f'.include "{path}"'


# Cap the compare steps from the latch at this corner
cap = wholecircuit.compare_cap(bench)
text = re.sub(r"(?m)^\.include\s+(\S+)\s*$", include, deck.read_text())
log = wholecircuit.simulate(bench, "run", text, cap)
sys.stdout.write("".join(line + "\n" for line in log.splitlines() if not SOA_LINE.search(line)))

# Read the run's files
if arguments.post:
    print(f"post: {arguments.post}", file=sys.stderr, flush=True)
    done = subprocess.run(arguments.post, shell=True, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        sys.exit(f"the post command failed with status {done.returncode}")
