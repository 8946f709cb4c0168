#!/usr/bin/env python3
"""Per-block supply copy of the top level, checked against sar_adc"""

import sys
from pathlib import Path

TOP = Path("circuits/sar_adc.spice")
COPY = Path("benches/sar_adc_supplies.spice")


def read_subcircuit(path, name):
    # join continuation lines and drop comments
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    # collect the ports and instances of the named subcircuit
    ports = None
    instances = {}
    for line in lines:
        words = line.split()
        if ports is None:
            if words[0].lower() == ".subckt" and words[1] == name:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            return ports, instances
        if words[0].startswith("."):
            raise SystemExit(f"{path}: unexpected {words[0]} inside {name}")
        params = sorted(word for word in words[1:] if "=" in word)
        rest = [word for word in words[1:] if "=" not in word]
        instances[words[0]] = (rest[:-1], rest[-1], params)
    raise SystemExit(f"{path}: no complete subcircuit {name}")


def main():
    print(f"reading {TOP} and {COPY}", flush=True)
    top_ports, top_instances = read_subcircuit(TOP, "sar_adc")
    copy_ports, copy_instances = read_subcircuit(COPY, "sar_adc_supplies")

    # map each block's own supply port back to the top-level net
    mapping = {}
    for port in copy_ports:
        net = port.split("_", 1)[0]
        if port not in top_ports and net in top_ports:
            mapping[port] = net
    differences = []
    if set(mapping.get(port, port) for port in copy_ports) != set(top_ports):
        differences.append(f"ports {copy_ports} do not map onto {top_ports}")

    # compare every instance after the mapping
    for name in sorted(set(top_instances) | set(copy_instances)):
        if name not in copy_instances:
            differences.append(f"{name} is missing from the copy")
            continue
        if name not in top_instances:
            differences.append(f"{name} is not in sar_adc")
            continue
        nodes, cell, params = copy_instances[name]
        mapped = ([mapping.get(node, node) for node in nodes], cell, params)
        if mapped != top_instances[name]:
            differences.append(f"{name} differs: {mapped} against {top_instances[name]}")

    # every supply port must reach exactly one block pin
    for port in mapping:
        pins = sum(nodes.count(port) for nodes, _, _ in copy_instances.values())
        if pins != 1:
            differences.append(f"{port} reaches {pins} pins, not one")

    for difference in differences:
        print(f"difference: {difference}")
    print(f"instances = {len(top_instances)}")
    print(f"netlist_differences = {len(differences)}")


if __name__ == "__main__":
    main()
