#!/usr/bin/env python3
"""Codes and dynamic figures of a whole-circuit sine record"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aresma import records, spectrum  # noqa: E402

parser = argparse.ArgumentParser()
parser.add_argument("--samples", type=int, required=True)
parser.add_argument("--cycles", type=int, required=True)
arguments = parser.parse_args()

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

# Decode
print(f"decoding {folder / 'codes.txt'}", file=sys.stderr)
codes = records.codes_at_eoc(records.read_wrdata(folder / "codes.txt"), vdd / 2)
# Drop the warm-up conversion, whose track phase found the boost capacitors empty
if codes.size < arguments.samples + 1:
    sys.exit(f"only {codes.size} conversions ended, {arguments.samples + 1} are needed")
codes = codes[1:arguments.samples + 1]
(folder / "record_codes.txt").write_text("".join(f"{code}\n" for code in codes))

# Report
sndr = spectrum.sndr_db(codes, arguments.cycles)
print(f"sndr_db = {sndr:.3f}")
print(f"sinad_db = {spectrum.sine_fit_sinad_db(codes, arguments.cycles):.3f}")
print(f"sfdr_db = {spectrum.sfdr_db(codes, arguments.cycles):.3f}")
print(f"enob_bits = {spectrum.enob(sndr):.3f}")
print(f"codes_at_zero = {int((codes == 0).sum())}")
print(f"codes_at_full_scale = {int((codes == 1023).sum())}")
print(f"code_min = {codes.min()}")
print(f"code_max = {codes.max()}")
