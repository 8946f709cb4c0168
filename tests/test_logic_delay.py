"""Logic delay tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aresma import benchkit, model_parameters  # noqa: E402

VDD = 1.2
SWITCHES = [f"v(sw{side}{bit})" for side in "pn" for bit in range(benchkit.BITS)]


def logic_record(path, delays):
    """A wrdata file with one falling ready every 4 ns and a driver edge after each, as in the logic run."""
    edges = {name: None for name in SWITCHES}
    rows = []
    for index, (name, delay) in enumerate(delays):
        fall = (28 + 4 * index) * 1e-9
        edges[name] = fall + delay
        rows.append(fall)
    times = sorted({0.0, 60e-9} | {t + offset for t in rows for offset in (-0.05e-9, 0.05e-9)}
                   | {edge + offset for edge in edges.values() if edge for offset in (-0.05e-9, 0.05e-9)})
    lines = ["time v(ready) " + " ".join(SWITCHES)]
    for time in times:
        ready = VDD if all(not (fall < time < fall + 2e-9) for fall in rows) else 0.0
        levels = [VDD if edges[name] is not None and time > edges[name] else 0.0 for name in SWITCHES]
        lines.append(" ".join(f"{value:.6e}" for value in [time, ready] + levels))
    path.write_text("\n".join(lines) + "\n")


def bench_with_record(tmp_path, delays):
    bench = benchkit.Bench(folder=tmp_path, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                           vdd=VDD, vref=0.9, temp=27.0)
    bench.simulate = lambda name, text: logic_record(tmp_path / f"{name}.txt", delays)
    return bench


# The worst bit is taken, whichever decision it follows
def test_driver_delay_takes_the_worst_bit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    delays = [("v(swp8)", 0.60e-9), ("v(swn7)", 0.53e-9), ("v(swp6)", 0.50e-9), ("v(swp5)", 0.48e-9)]
    print("worst bit first")
    assert bench_with_record(tmp_path, delays).driver_delay("cells", tmp_path) == pytest.approx(0.60e-9, abs=2e-12)
    print("worst bit last")
    delays = [("v(swp8)", 0.48e-9), ("v(swn7)", 0.53e-9), ("v(swp6)", 0.50e-9), ("v(swp5)", 0.60e-9)]
    assert bench_with_record(tmp_path, delays).driver_delay("cells", tmp_path) == pytest.approx(0.60e-9, abs=2e-12)


def test_driver_delay_with_too_few_edges_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    delays = [("v(swp8)", 0.60e-9), ("v(swn7)", 0.53e-9), ("v(swp6)", 0.50e-9)]
    with pytest.raises(SystemExit):
        bench_with_record(tmp_path, delays).driver_delay("cells", tmp_path)


# A delay that the caller measured replaces the logic run
def test_given_logic_delay():
    assert model_parameters.logic_delay(None, 0.598e-9)[0] == {"logic_delay_ns": pytest.approx(0.598)}


@pytest.mark.parametrize("garbled", [float("nan"), 0.0, -0.4e-9, 0.6, 7e-9])
def test_garbled_logic_delay_fails(garbled):
    with pytest.raises(SystemExit):
        model_parameters.logic_delay(None, garbled)


def test_logic_delay_in_text_fails():
    with pytest.raises(TypeError):
        model_parameters.logic_delay(None, "0.6n")


def test_extract_runs_no_logic_run_with_a_given_delay(tmp_path, monkeypatch):
    class Bench:
        folder = tmp_path

        def driver_delay(self, *arguments, **options):
            raise AssertionError("the logic run was started")

    monkeypatch.setattr(model_parameters, "array", lambda bench: ({"leak_rate_per_ns": 0.0}, {"top_plate_pf": 3.3}))
    monkeypatch.setattr(model_parameters, "comparator", lambda bench: ({"reset_time_ns": 0.65}, {}))
    monkeypatch.setattr(model_parameters, "comparator_noise", lambda bench: ({"noise_rms_v": 2.6e-4}, {}))
    monkeypatch.setattr(model_parameters, "switch", lambda bench, top_plate_pf: ({"aperture_ns": 0.21}, {}))
    path, parameters, _ = model_parameters.extract(Bench(), driver_delay=0.72e-9)
    print(path.read_text())
    assert parameters["logic_delay_ns"] == pytest.approx(0.72)
    assert "logic_delay_ns 0.72\n" in path.read_text()
