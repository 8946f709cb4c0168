"""Bench time table tests"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/bench_times.py"


def make_run(folder, start, end, name="command.log"):
    folder.mkdir(parents=True)
    (folder / f"{name}.cmd").write_text("cd . && true\n")
    (folder / name).write_text("done\n")
    os.utime(folder / f"{name}.cmd", (start, start))
    os.utime(folder / name, (end, end))


def table(run):
    done = subprocess.run([sys.executable, str(SCRIPT), str(run)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


# Two model runs of 3 and 5 minutes and one comparator run of 1 minute
def test_minutes_add_up_by_bench(tmp_path):
    make_run(tmp_path / "spec/model/tt_sample_1", 1000, 1180)
    make_run(tmp_path / "spec/model/ff_cold_sample_2", 2000, 2300)
    make_run(tmp_path / "spec/comparator_offset/tt_sample_1", 0, 60, name="run.log")
    done = table(tmp_path)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[2] == "| spec | model | 2 | 4.0, 5.0 | 8 |"
    assert lines[3] == "| spec | comparator_offset | 1 | 1.0, 1.0 | 1 |"
    assert lines[-1] == "| all | | 3 | | 9 |"


# The order follows the minutes, whichever bench comes first by name
def test_largest_bench_first_in_both_orders(tmp_path):
    make_run(tmp_path / "a/spec/alpha/tt", 0, 60)
    make_run(tmp_path / "a/spec/beta/tt", 0, 600)
    make_run(tmp_path / "b/spec/alpha/tt", 0, 600)
    make_run(tmp_path / "b/spec/beta/tt", 0, 60)
    assert "| beta |" in table(tmp_path / "a").stdout.splitlines()[2]
    assert "| alpha |" in table(tmp_path / "b").stdout.splitlines()[2]


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert table(tmp_path).returncode != 0
    assert table(tmp_path / "missing").returncode != 0
