#!/usr/bin/env python3
"""Device-voltage excesses of a deck run with SWSOA=1"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aresma import stress  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])

# Count the excesses by device and terminal pair
print(f"reading {folder / 'run.log'}", file=sys.stderr)
deck = folder / "run.sp"
waveform = folder / "nodes.txt"

# Check each excess on the accepted time points
print(f"checking them on {waveform}", file=sys.stderr)
found = stress.excesses(folder / "run.log", deck, waveform=waveform, stop=stress.stop_time(deck))
for name, value in stress.report(found, "xmsentinel", sys.stderr).items():
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
