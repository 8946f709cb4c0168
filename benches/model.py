#!/usr/bin/env python3
"""Real-number model of ARESMA at one corner and mismatch sample"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from aresma import model_parameters, spectrum, transfer  # noqa: E402
from aresma.benchkit import Bench  # noqa: E402

LSB = 1.8 / 1024
SIMULATOR = ROOT / "build/model/model_sim"

# Record of the SNDR rows, and the histogram sine slightly beyond full scale
RECORD, RECORD_CYCLES = spectrum.LOCKED_RECORD
RECORD_AMPLITUDE = 0.85
HISTOGRAM = 1 << 20
HISTOGRAM_CYCLES = 104851
HISTOGRAM_AMPLITUDE = 0.92
DNL_CODES = (255, 256, 511, 512, 767, 768)

# Fixed noise seeds of the two model runs, offset by the mismatch sample
RECORD_SEED = 1001
HISTOGRAM_SEED = 2001


def run_model(bench, name, parameters, conversions, cycles, record, amplitude, seed):
    codes = bench.folder / f"{name}.txt"
    command = [str(SIMULATOR), f"+model_parameters={parameters}", f"+codes={codes}", f"+conversions={conversions}",
               f"+cycles={cycles}", f"+record={record}", f"+amplitude={amplitude}", f"+model_seed={seed}",
               "+warmup=2"]
    print(f"run model {name}, {conversions} conversions", file=sys.stderr, flush=True)
    done = subprocess.run(command, cwd=bench.folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (bench.folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or f"model_conversions = {conversions}" not in log:
        sys.exit(f"the model run {name} failed; see {bench.folder / (name + '.log')}")
    figures = {key: float(value) for key, value in re.findall(r"^(\w+_lsb) = (\S+)", log, re.M)}
    return spectrum.read_record(codes, expected=conversions).astype(int), figures


parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--top-plate", action="store_true",
                    help="run the weights bench alone and print each side's top-plate figures")
arguments = parser.parse_args()
bench = Bench.from_environment()

# Top-plate figures alone, for the side-balance row
if arguments.top_plate:
    _, figures = model_parameters.weights(bench)
    for name in ("cp_p_ff", "cp_n_ff", "cp_p_minus_n_ff", "cp_difference_ff", "cp_over_ct_p_pct",
                 "cp_over_ct_n_pct", "cp_over_ct_pct", "full_scale_vpp", "top_plate_pf"):
        print(f"{name} = {figures[name]:.4f}")
    sys.exit(0)

if not SIMULATOR.exists():
    sys.exit(f"{SIMULATOR} is missing; run make model")
sample = int(os.environ.get("SIGNOFF_SEED") or 0)
path, parameters, figures = model_parameters.extract(bench)

# Force the offset shift, outside CI, to show its DNL term
forced = os.environ.get("MODEL_OFFSET_SHIFT_MV")
if forced:
    high, low = (model_parameters.OFFSET_LEVELS.index(level) for level in model_parameters.SHIFT_LEVELS)
    extra = float(forced) * 1e-3 - (parameters[f"offset{low}_v"] - parameters[f"offset{high}_v"])
    with path.open("a") as handle:
        handle.write(f"forced_offset_shift_v {extra:.9g}\n")
        handle.write(f"forced_offset_cm_v {model_parameters.SHIFT_LEVELS[1]}\n")
    print(f"offset shift forced to {forced} mV", file=sys.stderr)

# Convert the coherent record and the histogram sine
record, _ = run_model(bench, "record", path, RECORD, RECORD_CYCLES, RECORD, RECORD_AMPLITUDE, RECORD_SEED + sample)
histogram, loop = run_model(bench, "histogram", path, HISTOGRAM, HISTOGRAM_CYCLES, HISTOGRAM, HISTOGRAM_AMPLITUDE,
                            HISTOGRAM_SEED + sample)
dnl, inl = spectrum.histogram_linearity(histogram)
transitions = spectrum.histogram_transitions(histogram, HISTOGRAM_AMPLITUDE)
offset_error, span_error = spectrum.end_point_errors(transitions, LSB)
codes = np.arange(1, 1023)
with (bench.folder / "linearity.txt").open("w") as handle:
    handle.write("# code dnl_lsb inl_lsb\n")
    for code, step, level in zip(codes, dnl, inl[:-1]):
        handle.write(f"{code} {step:.5f} {level:.5f}\n")

# Report
weights_p = [parameters[f"weight_p{bit}"] for bit in range(9)]
weights_n = [parameters[f"weight_n{bit}"] for bit in range(9)]
print(f"sndr_db = {spectrum.sndr_db(record, RECORD_CYCLES, locked_record=True):.3f}")
print(f"sfdr_db = {spectrum.sfdr_db(record, RECORD_CYCLES, locked_record=True):.3f}")
print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
for code in DNL_CODES:
    print(f"dnl_code_{code} = {dnl[code - 1]:.4f}")
print(f"offset_error_lsb = {offset_error:.4f}")
print(f"offset_error_mv = {offset_error * LSB * 1e3:.4f}")
print(f"mid_scale_transition_mv = {transitions[511] * 1e3:.4f}")
print(f"gain_error_lsb = {span_error:.4f}")
print(f"gain_error_mv = {span_error * LSB * 1e3:.4f}")
print(f"full_scale_transfer_vpp = {1.8 * (1 + span_error / 1022):.5f}")
print(f"ktc_noise_lsb = {parameters['ktc_rms_v'] / LSB:.4f}")
print(f"comparator_noise_lsb_estimate = {parameters['noise_rms_v'] / LSB:.4f}")
print(f"weights_error_lsb = {transfer.inl_rms(weights_p, weights_n):.4f}")
print(f"settling_error_lsb = {loop['settling_error_lsb']:.4f}")
print(f"leakage_drift_lsb = {loop['leakage_drift_lsb']:.4f}")
for name, value in figures.items():
    print(f"{name} = {value:.4f}")
for name in ("aperture_ns", "clock_delay_ns", "held_gain", "logic_delay_ns", "reset_time_ns", "timer_delay_ns",
             "decision_base_high_ns", "decision_tau_high_ns", "decision_base_low_ns", "decision_tau_low_ns"):
    print(f"{name} = {parameters[name]:.4f}")
print(f"weight_p8 = {weights_p[8]:.3f}")
print(f"weight_n8 = {weights_n[8]:.3f}")
