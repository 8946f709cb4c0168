#!/usr/bin/env python3
"""Spectrum plot of a code record"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aresma import spectrum  # noqa: E402

source, target = Path(sys.argv[1]), Path(sys.argv[2])
cycles = int(sys.argv[3]) if len(sys.argv) > 3 else 31
label = sys.argv[4] if len(sys.argv) > 4 else "Spectrum"
codes = spectrum.read_record(source)
print(f"plotting {codes.size} codes from {source}")

# Normalise to the tone
power = spectrum.power_spectrum(codes, cycles)
decibels = 10 * np.log10(np.maximum(power / power[cycles], 1e-16))
frequency = np.arange(power.size) / codes.size

figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
axes.stem(frequency, decibels, bottom=-120, markerfmt=" ", basefmt=" ")
axes.set_xlabel("Frequency (fraction of fs)")
axes.set_ylabel("Power (dBc)")
axes.set_ylim(-100, 5)
axes.set_title(f"{label}: SNDR {spectrum.sndr_db(codes, cycles):.1f} dB, {codes.size} samples")
axes.grid(alpha=0.3)
figure.tight_layout()
target.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(target)
print(f"wrote {target}")
