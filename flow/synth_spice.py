"""Write a Yosys JSON netlist of kit cells as a SPICE subcircuit, in the kit's port order."""

import argparse
import json
import os
import re
import sys
from collections import Counter

SUPPLIES = {"VDD": "DVDD", "VSS": "DVSS"}


def read_library(path):
    """Port order and transistor count of every .subckt in the kit's SPICE view."""
    ports, devices, current = {}, {}, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                ports[current] = words[2:]
                devices[current] = 0
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x") and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line):
                devices[current] += 1
    return ports, devices


def port_bits(module, required):
    """Bit of every port node named in the required order (PEN0 is bit 0 of PEN)."""
    available = {}
    for port, data in module["ports"].items():
        bits = data["bits"]
        for index, bit in enumerate(bits):
            available[port if len(bits) == 1 else f"{port}{index}"] = bit
    signals = [name for name in required if name not in SUPPLIES.values()]
    if sorted(signals) != sorted(available):
        sys.exit(f"synth_spice: ports {sorted(available)} are not the required {signals}")
    return {name: available[name] for name in signals}


def node_names(module, bits_of_ports):
    """Node name of every bit: port bits by their port node, inner nets by their names."""
    names = {}
    for name, bit in bits_of_ports.items():
        if isinstance(bit, str) or bit in names:
            sys.exit(f"synth_spice: port {name} shares its net with {names.get(bit, 'a constant')}")
        names[bit] = name
    taken = set(names.values())
    nets = sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0))
    for net, data in nets:
        for index, bit in enumerate(data["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            base = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_") or "net"
            if len(data["bits"]) > 1:
                base = f"{base}_{index}"
            name = base
            while name in taken:
                name = f"{base}_{bit}"
                if name in taken:
                    name = f"n{bit}"
            names[bit] = name
            taken.add(name)
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("library")
    parser.add_argument("spice")
    parser.add_argument("cells")
    parser.add_argument("--top", default="sar_ctrl")
    parser.add_argument("--ports", required=True, help="the subcircuit's ports, in order")
    options = parser.parse_args()

    with open(options.json) as handle:
        module = json.load(handle)["modules"][options.top]
    ports, devices = read_library(options.library)

    required = options.ports.split()
    names = node_names(module, port_bits(module, required))

    lines, used, errors = [], Counter(), []
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            errors.append(f"{instance}: {kind} is not a kit cell")
            continue
        signals = [port for port in ports[kind] if port not in SUPPLIES]
        pins = cell["connections"]
        if sorted(pins) != sorted(signals):
            errors.append(f"{instance}: {kind} pins {sorted(pins)} against the kit's {signals}")
            continue
        nodes = []
        for port in ports[kind]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
                continue
            bits = pins[port]
            if len(bits) != 1 or isinstance(bits[0], str):
                errors.append(f"{instance}: pin {port} of {kind} is tied to {bits}")
                break
            nodes.append(names[bits[0]])
        else:
            lines.append(f"X{number} {' '.join(nodes)} {kind}")
            used[kind] += 1
    if errors:
        sys.exit("synth_spice: " + "\nsynth_spice: ".join(errors))

    with open(options.spice, "w") as handle:
        handle.write(f"* {options.top}, synthesised onto sg13g2_stdcell by flow/synth_ctrl.sh; a build product\n")
        # signoff includes this netlist as it is but drops a deck's own include of the kit's cells,
        # so the netlist brings them; ngspice ignores a second, identical definition of a cell
        handle.write(f".include {os.path.abspath(options.library)}\n")
        handle.write(f".subckt {options.top} {' '.join(required)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {options.top}\n")

    flops = sum(count for kind, count in used.items() if kind.startswith(("sg13g2_df", "sg13g2_dl")))
    transistors = sum(devices[kind] * count for kind, count in used.items())
    with open(options.cells, "w") as handle:
        handle.write(f"cells = {sum(used.values())}\n")
        handle.write(f"flops = {flops}\n")
        handle.write(f"transistors = {transistors}\n")
        for kind, count in sorted(used.items()):
            handle.write(f"{kind} {count}\n")


if __name__ == "__main__":
    main()
