# Routed logic netlist, driver loads and netlist comparison
import os
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
WRITER = os.path.join(ROOT, "rtl", "sar_logic_spice.tcl")
DRIVER_LOADS = os.path.join(ROOT, "rtl", "flow", "driver_loads.tcl")
NETLIST_LINES = os.path.join(ROOT, "rtl", "flow", "netlist_lines.tcl")

CELLS = """\
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q D RESET_B CLK VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
"""


def tcl(script):
    # Run a Tcl script and return what it prints
    result = subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True, check=True)
    return result.stdout.split()


def routed_case():
    # A netlist with every port, ten bit clock gates and nineteen bit registers
    lines = ["module sar_logic (clks, rst_n, ready, outp, outn, en, swp, swn, dout, eoc);"]
    for bit in range(10):
        lines.append(f" sg13g2_nor2_1 \\gate[{bit}]  (.A(ready), .B(enable_{bit}), .Y(\\bit_clock[{bit}] ));")
    for bit in range(9):
        for side, data in (("p", "outp"), ("n", "outn")):
            lines.append(f" sg13g2_dfrbpq_1 high_{side}_{bit} (.RESET_B(rst_n), .D({data}),"
                         f" .Q(sw{side}[{8 - bit}]), .CLK(\\bit_clock[{bit}] ));")
    lines.append(" sg13g2_dfrbpq_1 lsb (.RESET_B(rst_n), .D(outp), .Q(dout[0]), .CLK(\\bit_clock[9] ));")
    for bit in range(1, 10):
        lines.append(f" sg13g2_buf_1 out_{bit} (.A(swp[{bit - 1}]), .X(dout[{bit}]));")
    lines.append(" sg13g2_buf_1 out_en (.A(clks), .X(en));")
    lines.append(" sg13g2_buf_1 out_eoc (.A(clks), .X(eoc));")
    lines.append(" sg13g2_buf_1 tree_load (.A(clks));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spef_case(nets, unit="1 PF"):
    # SPEF with a name map and one total capacitance in pF a net
    lines = ['*SPEF "ieee 1481-1999"', f"*C_UNIT {unit}", "", "*NAME_MAP"]
    for number, name in enumerate(nets, 1):
        lines.append(f"*{number} {name}")
    lines.append("")
    for number, (name, capacitance) in enumerate(nets.items(), 1):
        lines += [f"*D_NET *{number} {capacitance}", "*CONN", "*END", ""]
    return "\n".join(lines)


def case_nets():
    nets = {"ready": 0.0021, "outp": 0.0011, "outn": 0.0012, "rst_n": 0.0005, "clks": 0.0004,
            "en": 0.0001, "eoc": 0.0001}
    for bit in range(10):
        nets[f"enable_{bit}"] = 0.0002
        nets[f"bit_clock\\[{bit}\\]"] = 0.0003 + bit * 1e-5
        nets[f"dout\\[{bit}\\]"] = 0.0001
    for bit in range(9):
        nets[f"swp\\[{bit}\\]"] = 0.0030
        nets[f"swn\\[{bit}\\]"] = 0.0040
    return nets


def write_case(folder, nets, unit="1 PF"):
    netlist = folder / "routed.v"
    cells = folder / "cells.spice"
    spef = folder / "routed.spef"
    netlist.write_text(routed_case())
    cells.write_text(CELLS)
    spef.write_text(spef_case(nets, unit))
    return netlist, cells, spef


def run_writer(folder, netlist, cells, *parasitics):
    # Write the SPICE view, with the SPEF if one is given
    output = folder / "routed.spice"
    command = ["tclsh", WRITER, str(netlist), str(cells), str(output), *map(str, parasitics)]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, output


def capacitors(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("c"):
            values[fields[0]] = float(fields[3].rstrip("f"))
    return values


def test_routed_loads_known_answer(tmp_path):
    netlist, cells, spef = write_case(tmp_path, case_nets())
    result, output = run_writer(tmp_path, netlist, cells, spef)
    assert result.returncode == 0
    values = capacitors(output)
    assert values["cwire_ready"] == pytest.approx(2.1)
    assert values["cwire_bit_clock9"] == pytest.approx(0.39)
    assert values["cwire_swn8"] == pytest.approx(4.0)
    assert values["croute_swp0"] == pytest.approx(30.275, abs=0.01)
    assert len([name for name in values if name.startswith("croute_")]) == 18
    assert "open_tree_load_X" in output.read_text()


def test_femtofarad_unit(tmp_path):
    nets = {name: value * 1000 for name, value in case_nets().items()}
    netlist, cells, spef = write_case(tmp_path, nets, unit="1 FF")
    result, output = run_writer(tmp_path, netlist, cells, spef)
    assert result.returncode == 0
    assert capacitors(output)["cwire_ready"] == pytest.approx(2.1)


def test_estimated_loads_without_parasitics(tmp_path):
    netlist, cells, _ = write_case(tmp_path, case_nets())
    result, output = run_writer(tmp_path, netlist, cells)
    assert result.returncode == 0
    values = capacitors(output)
    assert values["cwire_ready"] == pytest.approx(5.0)
    assert not [name for name in values if name.startswith("croute_")]


def test_net_without_parasitics_fails(tmp_path):
    nets = case_nets()
    del nets["outn"]
    netlist, cells, spef = write_case(tmp_path, nets)
    result, _ = run_writer(tmp_path, netlist, cells, spef)
    assert result.returncode != 0
    assert "outn" in result.stderr


def test_parasitics_of_unknown_net_fail(tmp_path):
    nets = case_nets()
    nets["stray"] = 0.001
    netlist, cells, spef = write_case(tmp_path, nets)
    result, _ = run_writer(tmp_path, netlist, cells, spef)
    assert result.returncode != 0


@pytest.mark.parametrize("unit,value", [("1 PF", "0.00x1"), ("1 PF", "-0.001"), ("1 HENRY", "0.001")])
def test_garbled_parasitics_fail(tmp_path, unit, value):
    nets = case_nets()
    nets["ready"] = value
    netlist, cells, spef = write_case(tmp_path, nets, unit=unit)
    result, _ = run_writer(tmp_path, netlist, cells, spef)
    assert result.returncode != 0


def test_driver_loads_known_answer():
    widths = tcl(f"source {DRIVER_LOADS}\nputs [driver_gate_widths]\nputs [driver_route_ff]\n")
    assert [float(width) for width in widths[:9]] == [38, 19, 9.5, 4.75, 2.5, 2, 2, 2, 2]
    assert float(widths[9]) == pytest.approx(30.275)


def test_differing_lines(tmp_path):
    first = tmp_path / "first.spice"
    second = tmp_path / "second.spice"
    first.write_text("* title\nx1 a b cell\nc1 a 0 1f\n")
    cases = [
        ("* title\nx1 a b cell\nc1 a 0 1f\n", 0),
        ("* title\nx1 a b cell\nc1 a 0 2f\n", 1),
        ("* title\nx1 a b cell\nc1 a 0 1f\nc2 b 0 1f\n", 1),
    ]
    for text, count in cases:
        second.write_text(text)
        for pair in ((first, second), (second, first)):
            printed = tcl(f"source {NETLIST_LINES}\nputs [differing_lines {pair[0]} {pair[1]}]\n")
            assert int(printed[0]) == count


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run(["tclsh", "/dev/stdin"], input=f"source {NETLIST_LINES}\n"
                            f"puts [differing_lines {tmp_path / 'none'} {tmp_path / 'none'}]\n",
                            capture_output=True, text=True)
    assert result.returncode != 0
