#!/usr/bin/env python3
"""Conversion time, per-bit settling and flip-flop margins"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aresma import records, stress  # noqa: E402

EXPECTED_CODES = [512, 511, 514]
LSB = 1.8 / 1024
PERIOD = 100e-9
BITS = 9

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
vref = float(os.environ.get("SIGNOFF_VREF", "0.9"))
half = vdd / 2
print(f"reading {folder / 'loop.txt'}", file=sys.stderr)
columns = records.read_wrdata(folder / "loop.txt")
time = columns["time"]


def edges(name, direction):
    return records.crossings(time, columns[name], half, direction)


holds = edges("v(clk)", "fall")
tracks = edges("v(clk)", "rise")
ready_falls = edges("v(xadc.ready)", "fall")
clkc_rises = edges("v(xadc.clkc)", "rise")
data_rises = np.sort(np.concatenate([edges("v(xadc.outp)", "rise"), edges("v(xadc.outn)", "rise")]))
difference = columns["v(xadc.topp)"] - columns["v(xadc.topn)"]
if holds.size < len(EXPECTED_CODES) + 1:
    sys.exit(f"only {holds.size} hold edges in the run")

conversion_times, settle_times, top_errors, data_leads, tenth_common_modes = [], [], [], [], []
for number, hold in enumerate(holds[1:len(EXPECTED_CODES) + 1]):
    end = records.first_after(tracks, hold) or hold + PERIOD
    decisions = ready_falls[(ready_falls > hold) & (ready_falls < end)]
    print(f"conversion {number}: {decisions.size} decisions", file=sys.stderr)
    conversion_times.append((decisions[9] if decisions.size >= 10 else end) - hold)

    # Comparator input common mode at the tenth compare
    compares = clkc_rises[(clkc_rises > hold) & (clkc_rises < end)]
    if compares.size >= 10:
        common = (records.value_at(time, columns["v(xadc.topp)"], compares[9])
                  + records.value_at(time, columns["v(xadc.topn)"], compares[9])) / 2
        tenth_common_modes.append(common)
    else:
        tenth_common_modes.append(float("nan"))

    # Data ahead of each falling ready
    for decision in decisions:
        data = data_rises[data_rises < decision]
        if data.size:
            data_leads.append(decision - data[-1])

    # Settling from each driver edge to the next compare
    driver_edges = []
    for bit in range(BITS - 1, -1, -1):
        rises = np.concatenate([edges(f"v(xadc.swp{bit})", "rise"), edges(f"v(xadc.swn{bit})", "rise")])
        rises = rises[(rises > hold) & (rises < end)]
        if rises.size:
            driver_edges.append(rises.min())
    for index, driver in enumerate(driver_edges):
        compare = records.first_after(clkc_rises, driver, end)
        if compare is None:
            continue
        settle_times.append(compare - driver)

        # Extrapolate the settling tail from three points ahead of the compare
        early, middle, late = (records.value_at(time, difference, compare - lag) for lag in (1.0e-9, 0.5e-9, 0.0))
        curvature = (late - middle) - (middle - early)
        residual = (late - middle) ** 2 / curvature if abs(curvature) > 1e-9 else late - middle
        top_errors.append(abs(residual) / LSB)

codes = records.codes_at_eoc(columns, half)[1:len(EXPECTED_CODES) + 1]
errors = sum(int(code != expected) for code, expected in zip(codes, EXPECTED_CODES)) + len(EXPECTED_CODES) - codes.size

# Output register ahead of eoc
eoc_rises = edges("v(eoc)", "rise")
eoc_leads = []
for rise in eoc_rises[1:len(EXPECTED_CODES) + 1]:
    changes = [change for bit in range(10) for direction in ("rise", "fall")
               for change in edges(f"v(dout{bit})", direction) if rise - PERIOD / 2 < change < rise + 1e-9]
    if changes:
        eoc_leads.append(rise - max(changes))

# Lowest top plate after the warm-up conversion
after = time > holds[1]
top_min = min(columns["v(xadc.topp)"][after].min(), columns["v(xadc.topn)"][after].min())

# ready edges for the logic constraints
ready = columns["v(xadc.ready)"]
ready_rises = edges("v(xadc.ready)", "rise")
ready_lows = [records.first_after(ready_rises, fall) - fall for fall in ready_falls
              if fall > holds[1] and records.first_after(ready_rises, fall) is not None]
# The fast corners give ready a runt low pulse, so its 20 to 80 percent
# transition is taken as twice the time from 80 to 50 percent.
upper = records.crossings(time, ready, 0.8 * vdd, "fall")
ready_transitions = [2 * (records.first_after(ready_falls, start) - start) for start in upper
                     if start > holds[1] and records.first_after(ready_falls, start, start + 2e-9) is not None]

print(f"conversion_ns = {max(conversion_times) * 1e9:.3f}")
print(f"code_errors = {errors}")
for number, code in enumerate(codes):
    print(f"code_{number} = {code}")
print(f"settle_min_ns = {min(settle_times) * 1e9:.3f}" if settle_times else "settle_min_ns = nan")
print(f"top_error_max_lsb = {max(top_errors):.4f}" if top_errors else "top_error_max_lsb = nan")
print(f"data_lead_min_ns = {min(data_leads) * 1e9:.3f}" if data_leads else "data_lead_min_ns = nan")
print(f"eoc_lead_ns = {min(eoc_leads) * 1e9:.3f}" if eoc_leads else "eoc_lead_ns = nan")
print(f"top_min_mv = {top_min * 1e3:.2f}")
for number, common in enumerate(tenth_common_modes):
    print(f"tenth_common_mode_{number}_mv = {common * 1e3:.2f}")
print(f"tenth_common_mode_min_mv = {np.min(tenth_common_modes) * 1e3:.2f}")
print(f"ready_low_min_ns = {min(ready_lows) * 1e9:.3f}" if ready_lows else "ready_low_min_ns = nan")
print(f"ready_low_level_v = {ready[after].min():.3f}")
print(f"ready_fall_max_ns = {max(ready_transitions) * 1e9:.3f}" if ready_transitions else "ready_fall_max_ns = nan")

# Count the excesses of the kit's device-voltage check
print(f"reading {folder / 'run.log'}", file=sys.stderr)
found = stress.excesses(folder / "run.log", folder / "run.sp")
for name, value in stress.report(found, "xmsentinel", sys.stderr).items():
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
