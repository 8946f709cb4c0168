#!/usr/bin/env python3
"""Distortion and aperture delay of the held top-plate record"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aresma import spectrum  # noqa: E402

SAMPLES = 128
CYCLES = 61
PERIOD = 100e-9
AMPLITUDE = 0.9

folder = Path(os.environ["SIGNOFF_DIR"])

# Read the record and the clk pin edge of its first sample
print(f"reading {folder / 'samples.txt'}", file=sys.stderr)
held = spectrum.read_record(folder / "samples.txt", expected=SAMPLES)
first_edge = float((folder / "edge.txt").read_text().split()[0]) * 1e-9

# Measure the distortion
print(f"thd_dbc = {spectrum.thd_dbc(held, CYCLES):.2f}")

# Fit a sine at the input frequency to the sample instants. Its phase is the
# delay from the clk pin edge to the effective sampling instant, which
# includes the input RC and the gate turn-off.
omega = 2 * math.pi * CYCLES / SAMPLES / PERIOD
instants = first_edge + PERIOD * np.arange(SAMPLES)
basis = np.column_stack([np.sin(omega * instants), np.cos(omega * instants), np.ones(SAMPLES)])
(sine, cosine, offset), *_ = np.linalg.lstsq(basis, held, rcond=None)
delay = math.atan2(cosine, sine) / omega
print(f"aperture_ns = {delay * 1e9:.4f}")
print(f"held_gain = {math.hypot(sine, cosine) / AMPLITUDE:.5f}")
print(f"held_offset_mv = {offset * 1e3:.3f}")
