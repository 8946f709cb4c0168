"""Device-voltage excess tests"""

import io
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aresma import stress  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "soa_switch_deck.spice"


def report(found):
    table = io.StringIO()
    figures = stress.report(found, "xmsentinel", table)
    print(table.getvalue())
    print(figures)
    return figures, table.getvalue()


# Known log: two safe gate-bulk excesses, a safe and an unsafe drain-bulk
# excess and a gate-source excess, after an operating point that is dropped
def test_known_log_counts():
    found = stress.excesses(CASES / "soa_switch_known.log", DECK)
    figures, table = report(found)
    assert figures["soa_lines"] == 7
    assert figures["soa_safe"] == 3
    assert figures["soa_unsafe"] == 2
    assert figures["soa_bootstrap_switch_xmsample_vgb_v"] == pytest.approx(2.21)
    assert figures["soa_bootstrap_switch_xmsample_vgs_v"] == pytest.approx(1.7)
    assert figures["soa_bootstrap_switch_xmholdcas_vdb_v"] == pytest.approx(2.2)
    assert figures["soa_bootstrap_switch_xmsample_vdb_v"] == pytest.approx(1.7)
    assert "soa_bootstrap_switch_xmholdcas_vgs_v" not in figures
    assert "soa_deck_xmsentinel_vgs_v" not in figures

    # Both signs of one pair are kept, and the larger one is reported
    gate_source = [excess for excess in found if excess.pair == "Vgs" and excess.device == "xmsample"]
    assert len(gate_source) == 1
    assert (gate_source[0].lowest, gate_source[0].highest, gate_source[0].largest) == (-1.7, 1.65, -1.7)
    assert gate_source[0].block == "bootstrap_switch"
    assert gate_source[0].path == "xadc.xswitchn.xmsample.nsg13_lv_nmos"


def test_safe_list_sign_and_ceiling():
    assert stress.safe_reason("bootstrap_switch", "xmsample", "Vgb", 1.7, 2.2)
    assert not stress.safe_reason("bootstrap_switch", "xmsample", "Vgb", -2.2, -1.7)
    assert not stress.safe_reason("bootstrap_switch", "xmsample", "Vgb", -1.7, 2.2)
    assert not stress.safe_reason("bootstrap_switch", "xmsample", "Vgb", 1.7, 5.0)
    assert not stress.safe_reason("bootstrap_switch", "xmsample", "Vgs", 1.7, 2.2)
    assert not stress.safe_reason("comparator", "xmsample", "Vgb", 1.7, 2.2)
    assert stress.safe_reason("bootstrap_switch", "xmholdcas", "Vdb", 1.7, 2.2)
    assert not stress.safe_reason("bootstrap_switch", "xmholdcas", "Vdb", -1.7, -1.7)
    assert not stress.safe_reason("bootstrap_switch", "xmsample", "Vdb", 1.7, 2.2)


def test_cut_line_fails():
    with pytest.raises(ValueError, match=r"soa_switch_cut_line.log:13: unparsed"):
        stress.excesses(CASES / "soa_switch_cut_line.log", DECK)


def test_line_within_its_limit_fails():
    with pytest.raises(ValueError, match="within its own limit"):
        stress.parse_line("OSDI(debug) n.xm.nsg13_lv_nmos: PSP103VA: Vgs=1.2 has exceeded Vgs_max=1.6")


def test_missing_sentinel_fails():
    found = stress.excesses(CASES / "soa_switch_no_sentinel.log", DECK)
    with pytest.raises(ValueError, match="SWSOA did not run"):
        stress.figures(found, "xmsentinel")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        stress.excesses(tmp_path / "run.log", DECK)
    with pytest.raises(FileNotFoundError):
        stress.excesses(CASES / "soa_switch_known.log", tmp_path / "run.sp")


# A device that the deck does not hold can't be placed in a block
def test_unknown_instance_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("OSDI(debug) n.xadc.xswitchq.xmsample.nsg13_lv_nmos: PSP103VA: Vgb=2.1 has exceeded Vgb_max=1.6\n")
    with pytest.raises(ValueError, match="no xswitchq in sar_adc"):
        stress.excesses(log, DECK)


CONFIRM_DECK = CASES / "soa_confirm_deck.spice"
CONFIRM_LOG = CASES / "soa_confirm.log"
NODES = CASES / "soa_confirm_nodes.txt"


def test_terminal_nets():
    hierarchy = stress.Hierarchy(CONFIRM_DECK)
    assert hierarchy.nets("xswitchp.xmsample.nsg13_lv_nmos") == ("vinp", "xswitchp.gate", "topp", "0")
    assert hierarchy.nets("xswitchp.xmdrive.nsg13_lv_pmos") == (
        "xswitchp.gate", "xswitchp.control", "xswitchp.boost_top", "xswitchp.boost_top")
    assert hierarchy.nets("xmsentinel.nsg13_lv_nmos") == ("0", "sentinel", "0", "0")


def test_stop_time():
    assert stress.stop_time(CONFIRM_DECK) == pytest.approx(4e-9)
    assert stress.spice_number("1.2u") == pytest.approx(1.2e-6)
    assert stress.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError, match="not one"):
        stress.stop_time(DECK)


# Known waveform: a safe gate-bulk excess, an unsafe PMOS gate-source excess,
# a drain-source excess of the iterations only and a device with a node that
# was not saved
def test_confirmed_on_waveform():
    found = stress.excesses(CONFIRM_LOG, CONFIRM_DECK, waveform=NODES, stop=4e-9)
    figures, table = report(found)
    assert figures["soa_lines"] == 5
    assert figures["soa_safe"] == 1
    assert figures["soa_unsafe"] == 2
    assert figures["soa_iteration_only"] == 1
    assert figures["soa_unconfirmed"] == 1
    assert figures["soa_bootstrap_switch_xmsample_vgb_v"] == pytest.approx(1.9)
    assert figures["soa_bootstrap_switch_xmdrive_vgs_v"] == pytest.approx(1.8)
    assert "soa_bootstrap_switch_xmholddownb_vds_v" not in figures
    assert "soa_bootstrap_switch_xmhidden_vgd_v" in figures

    by_device = {excess.device: excess for excess in found}
    assert by_device["xmdrive"].waveform_largest == pytest.approx(1.8)
    assert by_device["xmdrive"].unsafe
    assert by_device["xmsample"].waveform[:2] == pytest.approx((1.7, 1.9))
    assert not by_device["xmsample"].unsafe
    assert by_device["xmholddownb"].confirmed is False
    assert by_device["xmholddownb"].waveform[2] == pytest.approx(1.4)
    assert by_device["xmhidden"].unconfirmed and by_device["xmhidden"].unsafe
    assert "UNSAFE, unconfirmed" in table


def test_safe_list_judged_on_waveform(tmp_path):
    nodes = tmp_path / "nodes.txt"
    lines = NODES.read_text().splitlines()
    lines[3] = lines[3].replace(" 1.90000000e+00", " 2.90000000e+00", 1)
    nodes.write_text("\n".join(lines) + "\n")
    found = stress.excesses(CONFIRM_LOG, CONFIRM_DECK, waveform=nodes, stop=4e-9)
    sample = [excess for excess in found if excess.device == "xmsample"][0]
    assert sample.waveform_largest == pytest.approx(2.9)
    assert sample.unsafe


def test_waveform_faults_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        stress.excesses(CONFIRM_LOG, CONFIRM_DECK, waveform=tmp_path / "nodes.txt", stop=4e-9)
    with pytest.raises(ValueError, match="columns where the header names"):
        stress.excesses(CONFIRM_LOG, CONFIRM_DECK, waveform=CASES / "soa_confirm_nodes_cut.txt", stop=4e-9)
    with pytest.raises(ValueError, match="before the stop time"):
        stress.excesses(CONFIRM_LOG, CONFIRM_DECK, waveform=NODES, stop=10e-9)
    with pytest.raises(ValueError, match="no stop time"):
        stress.excesses(CONFIRM_LOG, CONFIRM_DECK, waveform=NODES)
