#!/usr/bin/env python3
"""Device area of the schematic blocks"""

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["clock_buffer", "bootstrap_switch", "comparator", "compare_timer", "ref_decap", "vdd_decap"]
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# Both rppd contact heads together, lhead of the kit's ngspice rppd model. The
# PCell draws each head as Sal_e + Cnt_a + Cnt_d = 0.43 um of poly at the
# resistor width, which gives the same length.
RPPD_HEADS_UM = 0.86

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class AreaError(Exception):
    pass


@dataclass
class Tally:
    gate: float = 0.0
    junction: float = 0.0
    mim: float = 0.0
    rppd_body: float = 0.0
    rppd_heads: float = 0.0
    cells: float = 0.0
    counts: dict = field(default_factory=dict)

    @property
    def total(self):
        return self.gate + self.junction + self.mim + self.rppd_body + self.rppd_heads + self.cells

    def count(self, kind, number=1):
        self.counts[kind] = self.counts.get(kind, 0) + number

    def add(self, other):
        self.gate += other.gate
        self.junction += other.junction
        self.mim += other.mim
        self.rppd_body += other.rppd_body
        self.rppd_heads += other.rppd_heads
        self.cells += other.cells
        for kind, number in other.counts.items():
            self.count(kind, number)


def spice_number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise AreaError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(path):
    """Lines with continuations joined and comments removed, each with its first line number."""
    joined = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.split("$", 1)[0].rstrip()
            stripped = text.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not joined:
                    raise AreaError(f"{path}:{number}: continuation with no line before it")
                joined[-1][1] += " " + stripped[1:]
                continue
            joined.append([number, stripped])
    return joined


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for number, text in logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if current is not None:
                raise AreaError(f"{where}: .subckt inside {current}")
            current = words[1]
            subcircuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends with no .subckt")
            current = None
        elif current is None:
            raise AreaError(f"{where}: '{text}' is outside a subcircuit")
        else:
            subcircuits[current].append((where, words))
    if current is not None:
        raise AreaError(f"{path}: {current} has no .ends")
    return subcircuits


def read_cell_sizes(lef):
    sizes = {}
    macro = None
    with open(lef) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
            elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                sizes[macro] = float(words[1]) * float(words[3])
    if not sizes:
        raise AreaError(f"{lef} holds no macro sizes")
    return sizes


def split_instance(words, where):
    first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first_parameter < 3:
        raise AreaError(f"{where}: '{' '.join(words)}' names no subcircuit")
    parameters = {}
    for word in words[first_parameter:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise AreaError(f"{where}: '{word}' is not a parameter")
        parameters[key.lower()] = value
    return words[first_parameter - 1], parameters


def parameter(parameters, name, where, default=None):
    if name not in parameters:
        if default is None:
            raise AreaError(f"{where}: parameter {name} is missing")
        return default
    return spice_number(parameters[name], where)


def device_tally(model, parameters, where):
    tally = Tally()
    multiplier = parameter(parameters, "m", where, 1.0)
    if model in MOS_MODELS:
        # w is the total width over every finger, so ng does not scale the gate
        width = parameter(parameters, "w", where) * 1e6
        length = parameter(parameters, "l", where) * 1e6
        fingers = parameter(parameters, "ng", where, 1.0)
        if fingers < 1 or fingers != int(fingers):
            raise AreaError(f"{where}: ng={parameters['ng']} is not a whole number of fingers")
        drain = parameter(parameters, "ad", where) * 1e12
        source = parameter(parameters, "as", where) * 1e12
        tally.gate = multiplier * width * length
        tally.junction = multiplier * (drain + source)
        tally.count("MOS", multiplier)
    elif model == "cap_cmim":
        width = parameter(parameters, "w", where) * 1e6
        length = parameter(parameters, "l", where) * 1e6
        tally.mim = multiplier * width * length
        tally.count("cap_cmim", multiplier)
    elif model == "rppd":
        width = parameter(parameters, "w", where) * 1e6
        length = parameter(parameters, "l", where) * 1e6
        if parameter(parameters, "b", where, 0.0) != 0:
            raise AreaError(f"{where}: rppd with bends is not handled")
        tally.rppd_body = multiplier * width * length
        tally.rppd_heads = multiplier * width * RPPD_HEADS_UM
        tally.count("rppd", multiplier)
    else:
        return None
    return tally


def block_tally(name, subcircuits, cell_sizes, path, parents=()):
    if name in parents:
        raise AreaError(f"{path}: {name} instantiates itself through {' > '.join(parents)}")
    tally = Tally()
    for where, words in subcircuits[name]:
        element = words[0].lower()

        # Wire-load estimates carry no device area
        if element.startswith("c") and len(words) == 4:
            spice_number(words[3], where)
            tally.count("wire load")
            continue
        if not element.startswith("x"):
            raise AreaError(f"{where}: unknown device line '{' '.join(words)}'")

        model, parameters = split_instance(words, where)
        device = device_tally(model.lower(), parameters, where)
        if device is not None:
            tally.add(device)
        elif model in cell_sizes:
            if parameters:
                raise AreaError(f"{where}: parameters on kit cell {model} are not handled")
            tally.cells += cell_sizes[model]
            tally.count(model)
        elif model in subcircuits:
            if parameters:
                raise AreaError(f"{where}: parameters on subcircuit {model} are not handled")
            tally.add(block_tally(model, subcircuits, cell_sizes, path, parents + (name,)))
        else:
            raise AreaError(f"{where}: unknown device or subcircuit {model}")
    return tally


def file_block_tally(path, cell_sizes):
    subcircuits = read_subcircuits(path)
    name = Path(path).stem
    if name not in subcircuits:
        raise AreaError(f"{path} holds no subcircuit {name}")
    return block_tally(name, subcircuits, cell_sizes, path)


def instance_counts(top_path, names):
    counts = dict.fromkeys(names, 0)
    for where, words in read_subcircuits(top_path).get("sar_adc", []):
        if words[0].lower().startswith("x") and words[-1] in counts:
            counts[words[-1]] += 1
    return counts


def describe(tally):
    parts = []
    if "MOS" in tally.counts:
        parts.append(f"{tally.counts['MOS']:g} MOS (gate {tally.gate:,.1f}, drain and source {tally.junction:,.1f})")
    if "cap_cmim" in tally.counts:
        parts.append(f"{tally.counts['cap_cmim']:g} cap_cmim ({tally.mim:,.1f})")
    if "rppd" in tally.counts:
        parts.append(f"{tally.counts['rppd']:g} rppd (body {tally.rppd_body:,.1f}, contact heads {tally.rppd_heads:,.1f})")
    cells = sorted(kind for kind in tally.counts if kind.startswith("sg13g2_"))
    if cells:
        listed = ", ".join(f"{tally.counts[kind]:g} {kind}" for kind in cells)
        parts.append(f"kit cells {listed} ({tally.cells:,.1f})")
    return ", ".join(parts)


def drawn_dac_area(report):
    if not report.is_file():
        raise AreaError(f"{report} is missing, run `signoff run signoff/sar_dac.toml` first")
    figures = json.loads(report.read_text()).get("figures", {})
    if "sar_dac.area_um2" not in figures:
        raise AreaError(f"{report} holds no sar_dac.area_um2")
    return float(figures["sar_dac.area_um2"])


def logic_cell_area(stat):
    if not stat.is_file():
        raise AreaError(f"{stat} is missing, run `make logic` first")
    match = re.search(r"Chip area for module '\\?sar_logic':\s*([0-9.]+)", stat.read_text())
    if not match:
        raise AreaError(f"{stat} holds no chip area for sar_logic")
    return float(match.group(1))


def write_table(target, rows, dac_area, logic_area, sources):
    lines = [
        "# Device area estimates",
        "",
        "This file is written by scripts/device_area.py (`make area`). Edit the script or the netlists, not this file.",
        "",
        "The device area of each schematic block is summed from its netlist in circuits/. "
        "A MOS counts its gate (w times l, with w the width over every finger) and the drain and source areas ad and as that its line gives. "
        "A cap_cmim counts w times l. "
        f"An rppd counts its body (w times l) and its two contact heads, {RPPD_HEADS_UM} um of poly at the resistor width in all, "
        "which is lhead of the kit's ngspice rppd model. "
        "Kit cells count their LEF size, and wire-load capacitors count nothing. "
        "These are estimates, because they leave out wiring, spacing, wells, substrate ties and guard rings. "
        "A drawn block will be larger.",
        "",
        "| Block | Instances | Device area (um2) | Contains (um2) |",
        "|---|---|---|---|",
    ]
    total = 0.0
    for name, count, tally in rows:
        total += count * tally.total
        lines.append(f"| {name} | {count} | {tally.total:,.1f} | {describe(tally)} |")
    total += dac_area + logic_area
    lines += [
        f"| sar_dac | 1 | {dac_area:,.1f} | drawn layout, cell area from {sources['dac']} |",
        f"| sar_logic | 1 | {logic_area:,.1f} | kit cells after Yosys synthesis, before placement, from {sources['logic']} |",
        f"| Total | | {total:,.1f} | schematic estimates times their instances, with the drawn sar_dac and the cell area of sar_logic |",
        "",
    ]
    target.write_text("\n".join(lines))
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "area.md")
    arguments = parser.parse_args()

    try:
        # Read the kit cells
        lef = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
        cell_sizes = read_cell_sizes(lef)
        print(f"read {len(cell_sizes)} cell sizes from {lef}")

        # Sum each block
        counts = instance_counts(arguments.circuits / "sar_adc.spice", BLOCKS)
        rows = []
        for name in BLOCKS:
            tally = file_block_tally(arguments.circuits / f"{name}.spice", cell_sizes)
            if counts[name] == 0:
                raise AreaError(f"sar_adc holds no instance of {name}")
            print(f"{name}: {tally.total:,.1f} um2, {counts[name]} in sar_adc, {describe(tally)}")
            rows.append((name, counts[name], tally))

        # Take the drawn and synthesised areas
        dac_report = arguments.build / "signoff/sar_dac/report.json"
        logic_stat = arguments.build / "logic/sar_logic_cells.stat"
        dac_area = drawn_dac_area(dac_report)
        logic_area = logic_cell_area(logic_stat)
        print(f"sar_dac: {dac_area:,.1f} um2 drawn, sar_logic: {logic_area:,.1f} um2 of kit cells")
    except (AreaError, OSError, KeyError) as error:
        sys.exit(f"device_area: {error}")

    sources = {"dac": "build/signoff/sar_dac/report.json", "logic": "build/logic/sar_logic_cells.stat"}
    total = write_table(arguments.output, rows, dac_area, logic_area, sources)
    print(f"total {total:,.1f} um2, wrote {arguments.output}")


if __name__ == "__main__":
    main()
