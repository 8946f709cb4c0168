# Kit rule script on small drawn cases
import os
import subprocess
import sys

import klayout.db as klayout_db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import kit_rules  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "kit_rules.py")


def draw(folder, name, shapes):
    # Write one cell with boxes given in um as (layer, x1, y1, x2, y2)
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(klayout_db.DBox(x1, y1, x2, y2))
    path = os.path.join(str(folder), f"{name}.gds")
    layout.write(path)
    print(f"drew {path}")
    return path


def pair(layer, width, run, space, length=None):
    # A line of the given width and, beside it, a narrow line over the given run
    length = length or run + 20
    return [
        (layer, 0, 0, length, width),
        (layer, 0, width + space, run, width + space + 0.2),
    ]


def violations(path):
    return kit_rules.check(path)


WIDE_CASES = [
    # layer, width above, run above, space
    (kit_rules.METAL1, 0.3, 1.0, 0.22),
    (kit_rules.METAL1, 10.0, 10.0, 0.6),
    (kit_rules.METAL2, 0.39, 1.0, 0.24),
    (kit_rules.METAL2, 10.0, 10.0, 0.6),
    (kit_rules.METAL3, 0.39, 1.0, 0.24),
    (kit_rules.METAL3, 10.0, 10.0, 0.6),
    (kit_rules.METAL4, 0.39, 1.0, 0.24),
    (kit_rules.METAL4, 10.0, 10.0, 0.6),
    (kit_rules.METAL5, 0.39, 1.0, 0.24),
    (kit_rules.METAL5, 10.0, 10.0, 0.6),
    (kit_rules.TOPMETAL2, 5.0, 50.0, 5.0),
]


@pytest.mark.parametrize("layer,width,run,space", WIDE_CASES)
def test_space_at_limit_passes(tmp_path, layer, width, run, space):
    path = draw(tmp_path, "at_limit", pair(layer, width + 0.005, run + 0.005, space))
    assert violations(path) == 0


@pytest.mark.parametrize("layer,width,run,space", WIDE_CASES)
def test_space_below_limit_fails(tmp_path, layer, width, run, space):
    path = draw(tmp_path, "below", pair(layer, width + 0.005, run + 0.005, space - 0.005))
    assert violations(path) == 1


def narrower_class_violations(layer, width, space):
    # A line that falls out of a wide class still meets the rule of the next narrower one
    narrower = [rule for rule in kit_rules.WIDE_SPACE_RULES if rule[1] == layer and rule[2] < width]
    return 1 if narrower and space < narrower[0][4] else 0


@pytest.mark.parametrize("layer,width,run,space", WIDE_CASES)
def test_line_at_width_is_not_wide(tmp_path, layer, width, run, space):
    path = draw(tmp_path, "narrow", pair(layer, width, run + 0.005, space - 0.005))
    assert violations(path) == narrower_class_violations(layer, width, space - 0.005)


@pytest.mark.parametrize("layer,width,run,space", WIDE_CASES)
def test_run_at_limit_is_not_parallel(tmp_path, layer, width, run, space):
    path = draw(tmp_path, "short_run", pair(layer, width + 0.005, run, space - 0.005))
    assert violations(path) == narrower_class_violations(layer, width, space - 0.005)


def latchup_case(distance, well=False, tie=True):
    # An N+ area whose far edge lies at the distance from a contacted P+ tie
    shapes = [(kit_rules.ACTIV, distance - 1, 0, distance, 1)]
    if tie:
        shapes += [
            (kit_rules.ACTIV, -0.5, 0, 0, 1),
            (kit_rules.PSD, -0.6, -0.1, 0.1, 1.1),
            (kit_rules.CONT, -0.33, 0.42, -0.17, 0.58),
        ]
    if well:
        shapes.append((kit_rules.NWELL, distance - 1.5, -0.5, distance + 0.5, 1.5))
    return shapes


def test_latchup_at_limit_passes(tmp_path):
    path = draw(tmp_path, "tie_at_limit", latchup_case(20.0))
    assert violations(path) == 0


def test_latchup_beyond_limit_fails(tmp_path):
    path = draw(tmp_path, "tie_beyond", latchup_case(20.005))
    assert violations(path) == 1


def test_latchup_without_tie_fails(tmp_path):
    path = draw(tmp_path, "no_tie", latchup_case(5.0, tie=False))
    assert violations(path) == 1


def test_latchup_tie_without_contact_fails(tmp_path):
    shapes = [shape for shape in latchup_case(5.0) if shape[0] != kit_rules.CONT]
    path = draw(tmp_path, "tie_no_contact", shapes)
    assert violations(path) == 1


def test_latchup_inside_well_is_exempt(tmp_path):
    path = draw(tmp_path, "in_well", latchup_case(50.0, well=True))
    assert violations(path) == 0


def run_script(*arguments):
    done = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    print(done.stdout)
    return done


def test_script_passes_a_clean_case(tmp_path):
    path = draw(tmp_path, "clean", pair(kit_rules.METAL1, 0.305, 1.005, 0.22))
    assert run_script(path).returncode == 0


def test_script_fails_a_violation(tmp_path):
    path = draw(tmp_path, "dirty", pair(kit_rules.METAL1, 0.305, 1.005, 0.215))
    done = run_script(path)
    assert done.returncode == 1
    assert "M1.e: 1 spaces" in done.stdout


def test_script_fails_a_missing_layout(tmp_path):
    done = run_script(os.path.join(str(tmp_path), "missing.gds"))
    assert done.returncode == 2
    assert "no layout" in done.stdout


def test_script_fails_an_unreadable_layout(tmp_path):
    path = os.path.join(str(tmp_path), "broken.gds")
    with open(path, "w") as handle:
        handle.write("not a layout\n")
    done = run_script(path)
    assert done.returncode == 2
    assert "cannot read" in done.stdout


def test_script_fails_an_empty_cell(tmp_path):
    layout = klayout_db.Layout()
    layout.create_cell("empty")
    path = os.path.join(str(tmp_path), "empty.gds")
    layout.write(path)
    assert run_script(path).returncode == 2
