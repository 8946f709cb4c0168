#!/usr/bin/env python3
"""Loop timing plot of one conversion"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aresma import records  # noqa: E402

SWITCH_BITS = [f"v(xadc.sw{side}{bit})" for side in "pn" for bit in range(8, -1, -1)]

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("source", type=Path, help="loop.txt of the loop_time bench")
parser.add_argument("target", type=Path)
parser.add_argument("--label", default="loop_time")
parser.add_argument("--vdd", type=float, default=1.2)
parser.add_argument("--conversion", type=int, default=1, help="hold edge to plot, 0 is the warm-up period")
arguments = parser.parse_args()

# Read the waveforms
print(f"reading {arguments.source}")
try:
    columns = records.read_wrdata(arguments.source)
except (OSError, ValueError) as error:
    sys.exit(f"plot_loop_timing: {error}")
needed = ["v(clk)", "v(eoc)", "v(xadc.ready)", "v(xadc.clkc)", "v(xadc.topp)", "v(xadc.topn)"] + SWITCH_BITS
missing = [name for name in needed if name not in columns]
if missing:
    sys.exit(f"plot_loop_timing: {arguments.source} has no column {', '.join(missing)}")
time = columns["time"]
half = arguments.vdd / 2

# Find the conversion window
holds = records.crossings(time, columns["v(clk)"], half, "fall")
tracks = records.crossings(time, columns["v(clk)"], half, "rise")
if holds.size <= arguments.conversion:
    sys.exit(f"plot_loop_timing: only {holds.size} hold edges, no conversion {arguments.conversion}")
hold = holds[arguments.conversion]
end = records.first_after(tracks, hold)
if end is None:
    sys.exit("plot_loop_timing: the run ends before the conversion does")
eoc_rise = records.first_after(records.crossings(time, columns["v(eoc)"], half, "rise"), hold, end)
stop = (eoc_rise if eoc_rise is not None else end) + 5e-9
window = (time >= hold - 3e-9) & (time <= stop)
decisions = records.crossings(time, columns["v(xadc.ready)"], half, "fall")
decisions = decisions[(decisions > hold) & (decisions < end)]
print(f"conversion {arguments.conversion}: hold at {hold * 1e9:.2f} ns, {decisions.size} decisions")
if decisions.size == 0:
    sys.exit("plot_loop_timing: no falling ready in the conversion")

# Count the asserted switch lines
switched = sum((columns[name] > half).astype(int) for name in SWITCH_BITS)

nanoseconds = (time[window] - hold) * 1e9
marks = (decisions - hold) * 1e9
figure, axes = plt.subplots(4, 1, figsize=(8, 5), dpi=100, sharex=True,
                            gridspec_kw={"height_ratios": [3, 2, 2, 1]})

axes[0].plot(nanoseconds, columns["v(xadc.topp)"][window], label="topp", linewidth=1)
axes[0].plot(nanoseconds, columns["v(xadc.topn)"][window], label="topn", linewidth=1)
axes[0].set_ylabel("Top plate (V)")

axes[1].plot(nanoseconds, columns["v(xadc.clkc)"][window], label="clkc", linewidth=1)
axes[1].plot(nanoseconds, columns["v(xadc.ready)"][window], label="ready", linewidth=1)
axes[1].set_ylabel("V")

axes[2].step(nanoseconds, switched[window], where="post", label="switch lines high", linewidth=1, color="tab:green")
axes[2].set_ylabel("Count")
axes[2].set_ylim(-0.5, 10.5)

axes[3].plot(nanoseconds, columns["v(eoc)"][window], label="eoc", linewidth=1, color="tab:red")
axes[3].set_ylabel("V")
axes[3].set_xlabel("Time after the falling clk (ns)")

# Mark the decisions on every panel
for axis in axes:
    for mark in marks:
        axis.axvline(mark, color="0.6", linewidth=0.6, linestyle="--")
    axis.legend(loc="upper right", fontsize=7, ncol=2, framealpha=0.8)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)
axes[0].set_title(f"{arguments.label}: {decisions.size} decisions (dashed, falling ready), "
                  f"last at {marks[-1]:.1f} ns", fontsize=9)

figure.tight_layout()
arguments.target.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(arguments.target)
print(f"wrote {arguments.target}, {arguments.target.stat().st_size // 1024} kB")
