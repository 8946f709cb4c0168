#!/usr/bin/env python3
"""Spectrum and linearity plots of a model run"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aresma import spectrum  # noqa: E402

LENGTH, CYCLES = spectrum.LOCKED_RECORD
SAMPLE_RATE_MHZ = 10.0
FIRST_CODE, LAST_CODE = 1, spectrum.CODE_COUNT - 2


def read_linearity(path):
    """Rows of code, DNL and INL for every code from 1 to 1022, in order."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            words = text.split()
            try:
                code, dnl, inl = (float(word) for word in words)
            except ValueError:
                raise ValueError(f"{path}:{number}: '{line.strip()}' is not code, DNL and INL") from None
            rows.append((code, dnl, inl))
    table = np.array(rows)
    expected = np.arange(FIRST_CODE, LAST_CODE + 1)
    if table.shape != (expected.size, 3) or not np.array_equal(table[:, 0], expected):
        raise ValueError(f"{path} must hold one row for each code from {FIRST_CODE} to {LAST_CODE}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not a finite number")
    return table[:, 0], table[:, 1], table[:, 2]


parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("folder", type=Path, help="run folder of the model bench, with record.txt and linearity.txt")
parser.add_argument("--spectrum", type=Path, required=True, help="spectrum PNG to write")
parser.add_argument("--linearity", type=Path, required=True, help="DNL and INL PNG to write")
parser.add_argument("--label", default="Model")
arguments = parser.parse_args()

# Read both files before plotting either
record_path = arguments.folder / "record.txt"
linearity_path = arguments.folder / "linearity.txt"
print(f"reading {record_path} and {linearity_path}")
try:
    codes = spectrum.read_record(record_path, expected=LENGTH)
    code_axis, dnl, inl = read_linearity(linearity_path)
    power = spectrum.power_spectrum(codes, CYCLES, locked_record=True)
    sndr = spectrum.sndr_db(codes, CYCLES, locked_record=True)
    sfdr = spectrum.sfdr_db(codes, CYCLES, locked_record=True)
except (OSError, ValueError) as error:
    sys.exit(f"plot_model: {error}")
print(f"SNDR {sndr:.2f} dB, SFDR {sfdr:.2f} dBc, DNL {np.abs(dnl).max():.3f} LSB, INL {np.abs(inl).max():.3f} LSB")

# Refer the spectrum to a full-scale sine of 512 codes amplitude
full_scale = (spectrum.CODE_COUNT / 2 * LENGTH / 2) ** 2
decibels = 10 * np.log10(np.maximum(power / full_scale, 1e-16))
frequency = np.arange(power.size) / LENGTH * SAMPLE_RATE_MHZ

figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
axes.plot(frequency, decibels, linewidth=0.6)
axes.set_xlabel("Frequency (MHz at 10 MS/s)")
axes.set_ylabel("Power (dBFS)")
axes.set_ylim(-130, 5)
axes.set_xlim(0, SAMPLE_RATE_MHZ / 2)
axes.set_title(f"{arguments.label}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dBc, {LENGTH} points at 61/128 of fs",
               fontsize=9)
axes.grid(alpha=0.3)
figure.tight_layout()
arguments.spectrum.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(arguments.spectrum)
plt.close(figure)
print(f"wrote {arguments.spectrum}")

figure, axes = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
for axis, values, name, limit in ((axes[0], dnl, "DNL", 0.6), (axes[1], inl, "INL", 1.0)):
    axis.plot(code_axis, values, linewidth=0.6)
    axis.axhline(limit, color="tab:red", linewidth=0.6, linestyle="--")
    axis.axhline(-limit, color="tab:red", linewidth=0.6, linestyle="--")
    axis.set_ylabel(f"{name} (LSB)")
    bound = max(1.2 * limit, 1.1 * float(np.abs(values).max()))
    axis.set_ylim(-bound, bound)
    axis.grid(alpha=0.3)
axes[1].set_xlabel("Code")
axes[0].set_title(f"{arguments.label}: DNL {np.abs(dnl).max():.2f} LSB, INL {np.abs(inl).max():.2f} LSB, "
                  "dashed at the specification's limits", fontsize=9)
figure.tight_layout()
arguments.linearity.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(arguments.linearity)
plt.close(figure)
print(f"wrote {arguments.linearity}")
