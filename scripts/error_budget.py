#!/usr/bin/env python3
"""Error budget from a sign-off run"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LSB_MV = 1800.0 / 1024
SIGNAL_RMS_LSB = 1024 / (2 * math.sqrt(2))
QUANTIZATION_LSB = 1 / math.sqrt(12)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")

# Model terms added in the root sum of squares: name, label, description
MODEL_TERMS = [
    ("ktc_noise_lsb", "kT/C noise", "kT/C of the extracted array"),
    ("comparator_noise_lsb_estimate", "Comparator noise (estimate)",
     "a .noise estimate of the comparator, because ngspice has no periodic noise analysis"),
    ("weights_error_lsb", "Capacitor weights and mismatch",
     "rms code error of the static transfer from the extracted weights and capacitor mismatch"),
    ("settling_error_lsb", "DAC and reference settling",
     "largest residual at a decision, counted as if it were rms"),
    ("switch_distortion_lsb", "Switch distortion",
     "rms of the fitted nonlinear part of the held value over a full-scale sine"),
    ("leakage_drift_lsb", "Off-switch leakage",
     "drift of the held value over one conversion, counted as if it were rms"),
]


class BudgetError(Exception):
    pass


@dataclass
class Term:
    label: str
    where: str
    lsb: float
    source: str


def read_figures(path):
    """The "name = value" lines of a log. A later line of the same name wins."""
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            figures[match.group(1)] = math.nan
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise BudgetError(f"{path} has no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise BudgetError(f"{path}: {name} is not a finite number")
    return value


def bench_folders(run, bench):
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise BudgetError(f"{folder} is missing, so the {bench} bench has not run")
    runs = sorted(entry for entry in folder.iterdir() if entry.is_dir())
    if not runs:
        raise BudgetError(f"{folder} holds no corner")
    return runs


def place(folder):
    match = SAMPLE_FOLDER.match(folder.name)
    return f"{match.group(1)}, sample {match.group(2)}" if match else folder.name


def worst(entries):
    """The entry of the largest magnitude. Ties keep the first in folder order."""
    return max(entries, key=lambda entry: abs(entry[1]))


def model_figures(run):
    logs = [(folder, folder / "command.log") for folder in bench_folders(run, "model")]
    return [(folder, path, read_figures(path)) for folder, path in logs]


def collect(run):
    model = model_figures(run)
    print(f"model: {len(model)} runs, {', '.join(folder.name for folder, _, _ in model)}")
    terms = []

    # Take each model term at its worst corner and sample
    for name, label, description in MODEL_TERMS:
        folder, value = worst([(folder, figure(figures, name, path)) for folder, path, figures in model])
        terms.append(Term(label, place(folder), abs(value), f"model bench, {name}, {description}"))
        print(f"{name} = {value:.4g} LSB at {place(folder)}")

    # Convert the switch bench's THD for a full-scale sine
    thd = []
    for folder in bench_folders(run, "switch_thd"):
        logs = [folder / "post.log", folder / "run.log"]
        found = [(path, read_figures(path)) for path in logs if path.is_file()]
        if not found:
            raise BudgetError(f"{folder} has neither post.log nor run.log")
        values = [(path, figures["thd_dbc"]) for path, figures in found if "thd_dbc" in figures]
        if not values:
            raise BudgetError(f"{folder} has no thd_dbc in {' or '.join(str(path) for path, _ in found)}")
        path, value = values[0]
        if not math.isfinite(value):
            raise BudgetError(f"{path}: thd_dbc is not a finite number")
        thd.append((folder, value))
    thd_folder, thd_dbc = max(thd, key=lambda entry: entry[1])
    thd_lsb = SIGNAL_RMS_LSB * 10 ** (thd_dbc / 20)
    print(f"thd_dbc = {thd_dbc:.2f} dBc at {place(thd_folder)}, {thd_lsb:.4f} LSB rms")
    for term in terms:
        if term.label == "Switch distortion":
            term.source += (f". The switch_thd bench gives {thd_lsb:.3f} LSB ({thd_dbc:.1f} dBc at "
                            f"{place(thd_folder)}) for comparison, not added")

    # Take the supply coupling from the ripple bench
    # The codes hide an error below half an LSB, so the term is the rms change
    # of the top-plate difference at the last compare that the ripple causes.
    ripple = [(folder, figure(read_figures(folder / "command.log"), "supply_error_rms_lsb", folder / "command.log"))
              for folder in bench_folders(run, "supply_ripple")]
    ripple_folder, ripple_lsb = worst(ripple)
    terms.append(Term("Supply coupling", place(ripple_folder), abs(ripple_lsb),
                      "supply_ripple bench, supply_error_rms_lsb, rms change of the top-plate difference at the "
                      "last compare with 40 mVpp at 1.7 MHz on the supply, against the same input without ripple"))
    print(f"supply_error_rms_lsb = {ripple_lsb:.4f} LSB at {place(ripple_folder)}")

    # Keep the offset shift apart as a static term
    offset_folder, offset_mv = worst([(folder, figure(figures, "offset_shift_mv", path))
                                      for folder, path, figures in model])
    offset = Term("Offset shift with common mode", place(offset_folder), abs(offset_mv) / LSB_MV,
                  f"model bench, offset_shift_mv, largest magnitude {abs(offset_mv):.3f} mV over the samples")
    print(f"offset_shift_mv = {offset_mv:.4g} mV at {place(offset_folder)}")

    # Compare with the model's lowest SNDR
    sndr_folder, sndr = min(((folder, figure(figures, "sndr_db", path)) for folder, path, figures in model),
                            key=lambda entry: entry[1])
    print(f"sndr_db = {sndr:.2f} dB at {place(sndr_folder)}")
    return terms, offset, (place(sndr_folder), sndr)


def droop_term(run):
    """Off-switch droop at 125 C from switch_droop, a worst case kept out of the sum."""
    droops = [(folder, figure(read_figures(folder / "run.log"), "droop_lsb", folder / "run.log"))
              for folder in bench_folders(run, "switch_droop")]
    folder, value = worst(droops)
    print(f"droop_lsb = {value:.4g} LSB at {place(folder)}")
    where = place(folder).replace("_temp_125", " at 125 C").replace("_vdd_", ", vdd ")
    return Term("Off-switch droop at 125 C", where, abs(value),
                "switch_droop bench, droop_lsb, plate at 0.02 V and input at 0.9 V over 75 ns. These input "
                "and plate levels are the worst case for a whole conversion, while the leakage term above is "
                "the drift in the model's own conversions, so it is left out of the sum")


def verdict_line(run):
    report = run / "report.json"
    if not report.is_file():
        return None
    data = json.loads(report.read_text())
    return f"SIGNOFF {data['verdict']} {data.get('name', '')}".strip()


def root_sum_of_squares(terms):
    return math.sqrt(QUANTIZATION_LSB ** 2 + sum(term.lsb ** 2 for term in terms))


def implied_sndr_db(total_lsb):
    return 20 * math.log10(SIGNAL_RMS_LSB / total_lsb)


def render(run_name, verdict, terms, offset, model_sndr, droop):
    total = root_sum_of_squares(terms)
    sndr = implied_sndr_db(total)
    where, value = model_sndr
    opening = f"This file is written by scripts/error_budget.py from the sign-off run in {run_name}"
    opening += f", whose verdict was {verdict}." if verdict else ", which holds no report.json."
    lines = [
        "# Error budget",
        "",
        f"{opening} Edit the script, not this file.",
        "",
        "Every term is taken at the corner and mismatch sample where it is largest, so the sum bounds the corners "
        "rather than describing one of them. Figures are in LSB rms of 1.8 V/1024 (1.758 mV). "
        f"The implied SNDR is for a full-scale sine of {SIGNAL_RMS_LSB:.1f} LSB rms.",
        "",
        "| Term | Worst corner | LSB rms | Source |",
        "|---|---|---|---|",
        f"| Quantization | | {QUANTIZATION_LSB:.3f} | ideal 10-bit, 1/sqrt(12) |",
    ]
    lines += [f"| {term.label} | {term.where} | {term.lsb:.3f} | {term.source} |" for term in terms]
    lines += [
        f"| Root sum of squares | | {total:.3f} | |",
        f"| Implied SNDR | | {sndr:.1f} dB | |",
        f"| Model SNDR | {where} | {value:.1f} dB | model bench, sndr_db, lowest over every corner and sample |",
        "",
        "The offset shift between input common modes is static. It moves the transitions decided at a low "
        "common mode against those decided at a high one, which shows in the DNL near mid-scale, so it is "
        "listed here and left out of the sum. The off-switch droop at 125 C is listed here too, because it "
        "holds the worst input and plate levels for a whole conversion.",
        "",
        "| Static term | Worst corner | LSB | Source |",
        "|---|---|---|---|",
        f"| {offset.label} | {offset.where} | {offset.lsb:.3f} | {offset.source} |",
        f"| {droop.label} | {droop.where} | {droop.lsb:.3f} | {droop.source} |",
        "",
    ]
    return "\n".join(lines), total, sndr


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=Path("build/signoff/aresma"),
                        help="run folder of signoff run on signoff/aresma.toml")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "error_budget.md")
    arguments = parser.parse_args()

    print(f"reading {arguments.run}")
    try:
        terms, offset, model_sndr = collect(arguments.run)
        droop = droop_term(arguments.run)
        verdict = verdict_line(arguments.run)
    except (BudgetError, OSError, ValueError, KeyError) as error:
        sys.exit(f"error_budget: {error}")

    text, total, sndr = render(arguments.run.as_posix(), verdict, terms, offset, model_sndr, droop)
    print(f"root sum of squares {total:.3f} LSB, implied SNDR {sndr:.2f} dB, model {model_sndr[1]:.2f} dB")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
