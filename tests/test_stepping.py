"""Compare step cap tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from aresma import records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CAP = 20e-12


def run(folder, deck_text, node="clock", threshold=0.12):
    """The stepping command on a deck in its own folder, with a bare start-up file."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    environment = {"PATH": "/usr/bin:/bin:/usr/local/bin", "SPICE_USERINIT_DIR": str(folder),
                   "PYTHONPATH": str(ROOT / "python")}
    done = subprocess.run([sys.executable, "-m", "aresma.stepping", str(deck), "--node", node, "--cap", str(CAP),
                           "--threshold", str(threshold)], capture_output=True, text=True, env=environment)
    print(done.stdout[-400:], done.stderr[-400:])
    return done


# Steps from the high phases stay under the cap, steps elsewhere grow past it
def test_cap_holds_only_while_clock_is_high(tmp_path):
    done = run(tmp_path, (CASES / "stepping_pulsed_clock.spice").read_text())
    assert done.returncode == 0
    largest = float(done.stdout.split("compare_step_max_ps = ")[1].split()[0])
    assert 0 < largest <= CAP * 1e12 * (1 + 1e-6)
    columns = records.read_wrdata(tmp_path / "steps.txt")
    time, clock = columns["time"], columns["v(clock)"]
    steps = np.diff(time)
    high = clock[:-1] > 0.12
    assert steps[high].max() <= CAP * (1 + 1e-6)
    assert steps[~high].max() > 10 * CAP
    assert high.sum() > 1000


def test_unsaved_node_fails(tmp_path):
    done = run(tmp_path, (CASES / "stepping_pulsed_clock.spice").read_text(), node="nowhere")
    assert done.returncode != 0
    assert "saves no vector nowhere" in done.stderr


def test_clock_that_never_rises_fails(tmp_path):
    done = run(tmp_path, (CASES / "stepping_pulsed_clock.spice").read_text(), threshold=2.0)
    assert done.returncode != 0
    assert "no compare was seen" in done.stderr


def test_garbled_deck_fails(tmp_path):
    text = (CASES / "stepping_pulsed_clock.spice").read_text().replace("cload load 0 1p", "xload load 0 nokit_cap")
    done = run(tmp_path, text)
    assert done.returncode != 0


def test_missing_start_up_file_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    shutil.copy(CASES / "stepping_pulsed_clock.spice", deck)
    environment = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT / "python"), "SPICE_USERINIT_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "aresma.stepping", str(deck), "--cap", str(CAP), "--threshold", "0.1"],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
