"""Device area tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("device_area", ROOT / "scripts" / "device_area.py")
device_area = importlib.util.module_from_spec(specification)
specification.loader.exec_module(device_area)


@pytest.fixture
def cells():
    return device_area.read_cell_sizes(CASES / "area_cells.lef")


def test_cell_sizes_from_lef(cells):
    print(f"cells {cells}")
    assert cells == pytest.approx({"sg13g2_inv_1": 1.44 * 3.78, "sg13g2_nand2_1": 1.92 * 3.78})


# MOS 1 + 1, cap_cmim 50, rppd 10 + 0.86, two inner PMOS of 1.5, one inverter
def test_known_block(cells):
    tally = device_area.file_block_tally(CASES / "area_known.spice", cells)
    print(f"area_known: {tally.total:.4f} um2, {device_area.describe(tally)}")
    assert tally.gate == pytest.approx(1.0 + 2 * 1.0)
    assert tally.junction == pytest.approx(1.0 + 2 * 0.5)
    assert tally.mim == pytest.approx(50.0)
    assert tally.rppd_body == pytest.approx(10.0)
    assert tally.rppd_heads == pytest.approx(0.86)
    assert tally.cells == pytest.approx(5.4432)
    assert tally.total == pytest.approx(71.3032)
    assert tally.counts["MOS"] == 3
    assert tally.counts["wire load"] == 1


# w is the width over both fingers, so ng must not double the gate
def test_two_fingers_keep_the_gate_area(cells):
    tally = device_area.file_block_tally(CASES / "area_two_fingers.spice", cells)
    print(f"area_two_fingers: gate {tally.gate:.4f}, junction {tally.junction:.4f}")
    assert tally.gate == pytest.approx(4 * 0.13)
    assert tally.total == pytest.approx(0.52 + 2.0)


def test_missing_drain_area_fails(cells):
    with pytest.raises(device_area.AreaError, match="parameter ad is missing"):
        device_area.file_block_tally(CASES / "area_missing_drain.spice", cells)


def test_unknown_subcircuit_fails(cells):
    with pytest.raises(device_area.AreaError, match="unknown device or subcircuit npn13G2"):
        device_area.file_block_tally(CASES / "area_unknown_device.spice", cells)


def test_primitive_device_line_fails(cells):
    with pytest.raises(device_area.AreaError, match="unknown device line"):
        device_area.file_block_tally(CASES / "area_primitive_diode.spice", cells)


def test_garbled_number_fails():
    with pytest.raises(device_area.AreaError, match="not a number"):
        device_area.spice_number("{wunit}", "test")
    assert device_area.spice_number("0.51p", "test") == pytest.approx(0.51e-12)
    assert device_area.spice_number("2meg", "test") == pytest.approx(2e6)


# Every block of the macro must parse with no kit cell in it
@pytest.mark.parametrize("block", device_area.BLOCKS)
def test_project_blocks_parse(block):
    tally = device_area.file_block_tally(ROOT / "circuits" / f"{block}.spice", {})
    print(f"{block}: {tally.total:.1f} um2")
    assert tally.total > 0
