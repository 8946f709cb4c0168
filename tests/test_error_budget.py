"""Error budget tests"""

import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "error_budget.py"

specification = importlib.util.spec_from_file_location("error_budget", SCRIPT)
error_budget = importlib.util.module_from_spec(specification)
specification.loader.exec_module(error_budget)

# Model figures of two corners, each worst in some terms
MODEL = {
    "tt": {"ktc_noise_lsb": 0.05, "comparator_noise_lsb_estimate": 0.15, "offset_shift_mv": 0.5,
           "weights_error_lsb": 0.10, "settling_error_lsb": 0.02, "switch_distortion_lsb": 0.04,
           "leakage_drift_lsb": 0.03, "sndr_db": 60.5},
    "ss_hot": {"ktc_noise_lsb": 0.06, "comparator_noise_lsb_estimate": 0.12, "offset_shift_mv": -0.8,
               "weights_error_lsb": 0.08, "settling_error_lsb": 0.05, "switch_distortion_lsb": 0.03,
               "leakage_drift_lsb": 0.12, "sndr_db": 60.1},
}
THD = {"tt": -80.0, "ss_hot": -70.0}
RIPPLE = {"tt": 0.1, "ss_hot": 0.0}
DROOP = {"ss_hot_temp_125": 0.04, "ff_cold_temp_125": 1.65}
WORST = {"kT/C noise": 0.06, "Comparator noise (estimate)": 0.15, "Capacitor weights and mismatch": 0.10,
         "DAC and reference settling": 0.05, "Switch distortion": 0.04, "Off-switch leakage": 0.12,
         "Supply coupling": 0.1}


def build_run(folder, model, thd, ripple):
    spec = folder / "spec"
    for corner, figures in model.items():
        run = spec / "model" / f"{corner}_sample_0"
        run.mkdir(parents=True)
        lines = ["running the block benches"] + [f"{name} = {value}" for name, value in figures.items()]
        (run / "command.log").write_text("\n".join(lines) + "\n")
    for corner, value in thd.items():
        run = spec / "switch_thd" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text("ron_ohm = 3.5e+01\n")
        (run / "post.log").write_text(f"reading samples.txt\nthd_dbc = {value}\naperture_ns = -0.12\n")
    for corner, value in ripple.items():
        run = spec / "supply_ripple" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"reference_code = 715\ncode_rms_lsb = 0\nsupply_error_rms_lsb = {value}\n")
    for corner, value in DROOP.items():
        run = spec / "switch_droop" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"top_v = 1.0e-02\ndroop_lsb = {value}\n")
    (folder / "report.json").write_text(json.dumps({"name": "aresma", "verdict": "OPEN"}))
    return folder


def run_script(folder, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--output", str(output)],
                          capture_output=True, text=True)


def swapped(table):
    corners = list(table)
    return {corners[0]: table[corners[1]], corners[1]: table[corners[0]]}


def test_known_budget(tmp_path):
    run = build_run(tmp_path / "run", MODEL, THD, RIPPLE)
    terms, offset, (sndr_where, sndr) = error_budget.collect(run)
    values = {term.label: term.lsb for term in terms}
    print(f"terms {values}")
    assert values == pytest.approx(WORST)
    assert offset.lsb == pytest.approx(0.8 / 1.7578125)
    assert offset.where == "ss_hot, sample 0"
    assert (sndr_where, sndr) == ("ss_hot, sample 0", 60.1)

    # 1/12 + 0.0646 LSB2 in all
    total = error_budget.root_sum_of_squares(terms)
    assert total == pytest.approx(math.sqrt(1 / 12 + 0.0646))
    assert error_budget.implied_sndr_db(total) == pytest.approx(59.47, abs=0.01)

    # -70 dBc of a 362 LSB rms sine is 0.114 LSB
    switch = next(term for term in terms if term.label == "Switch distortion")
    assert "0.114 LSB (-70.0 dBc at ss_hot)" in switch.source

    result = run_script(run, tmp_path / "budget.md")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "budget.md").read_text()
    assert "SIGNOFF OPEN aresma" in text
    assert "| Comparator noise (estimate) | tt, sample 0 | 0.150 |" in text
    assert "| Implied SNDR | | 59.5 dB | |" in text
    assert "| Off-switch droop at 125 C | ff_cold at 125 C | 1.650 |" in text


def test_droop_kept_out_of_the_sum(tmp_path):
    run = build_run(tmp_path / "run", MODEL, THD, RIPPLE)
    droop = error_budget.droop_term(run)
    assert (droop.where, droop.lsb) == ("ff_cold at 125 C", 1.65)
    (run / "spec/switch_droop/ff_cold_temp_125/run.log").write_text("top_v = 1.0e-02\n")
    result = run_script(run, tmp_path / "budget.md")
    assert result.returncode != 0
    assert "has no droop_lsb" in result.stderr


# The corner named must follow the figures when the corners swap them
def test_worst_corner_in_both_orders(tmp_path):
    straight = build_run(tmp_path / "straight", MODEL, THD, RIPPLE)
    crossed = build_run(tmp_path / "crossed", swapped(MODEL), swapped(THD), swapped(RIPPLE))
    first, _, first_sndr = error_budget.collect(straight)
    second, _, second_sndr = error_budget.collect(crossed)
    other = {"tt, sample 0": "ss_hot, sample 0", "ss_hot, sample 0": "tt, sample 0", "ss_hot": "tt", "tt": "ss_hot"}
    for one, two in zip(first, second):
        print(f"{one.label}: {one.where} and {two.where}")
        assert one.lsb == pytest.approx(two.lsb)
        assert two.where == other[one.where]
    assert second_sndr == (other[first_sndr[0]], first_sndr[1])


@pytest.mark.parametrize("damage", ["drop_figure", "garble_figure", "drop_log", "drop_thd", "drop_bench"])
def test_missing_input_fails(tmp_path, damage):
    run = build_run(tmp_path / "run", MODEL, THD, RIPPLE)
    log = run / "spec/model/ss_hot_sample_0/command.log"
    if damage == "drop_figure":
        log.write_text("\n".join(line for line in log.read_text().splitlines() if "leakage_drift_lsb" not in line))
        message = "has no leakage_drift_lsb"
    elif damage == "garble_figure":
        log.write_text(log.read_text().replace("settling_error_lsb = 0.05", "settling_error_lsb = nan"))
        message = "settling_error_lsb is not a finite number"
    elif damage == "drop_log":
        (run / "spec/supply_ripple/tt/command.log").unlink()
        message = "command.log is missing"
    elif damage == "drop_thd":
        (run / "spec/switch_thd/tt/post.log").write_text("reading samples.txt\n")
        message = "has no thd_dbc"
    else:
        for path in sorted((run / "spec/model").rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
        (run / "spec/model").rmdir()
        message = "the model bench has not run"
    result = run_script(run, tmp_path / "budget.md")
    print(f"{damage}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "budget.md").exists()
