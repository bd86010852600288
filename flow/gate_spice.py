#!/usr/bin/env python3
"""Routed ilmota_ctrl netlist as a SPICE subcircuit with the standard cells it uses."""
import argparse
import os
import re
import sys
from pathlib import Path

TOP = "ilmota_ctrl"
PORTS = ["vdd", "vss", "clk", "rst_n", "en", "rate", "sample_rst", "sc_req", "pd", "quarter", "rst", "ready",
         "sc", "p1", "p2", "pre"]
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PHYSICAL_ONLY = re.compile(r"__(fill|tap|decap)")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.strip().lstrip("\\"))


def read_verilog(path):
    """Ports and cell instances of a flat structural netlist."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    module = re.search(rf"\bmodule\s+{TOP}\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not module:
        raise NetlistError(f"no module {TOP} in {path}")
    body = module.group(2)
    if re.search(r"\bassign\b|1'b[01]", body):
        raise NetlistError("assign statements and constants are not handled")

    ports = [spice_name(port) for port in module.group(1).split(",")]
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        match = re.match(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)\s*$", statement, re.S)
        if not match:
            raise NetlistError(f"unread statement: {statement[:80]}")
        cell, name, connections = match.groups()
        pins = {pin: spice_name(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections)}
        instances.append((cell, spice_name(name), pins))
    return ports, instances


def kit_subckts(path):
    """Text and pin order of every subcircuit in the kit's cell file."""
    subckts = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            start = index
            while not lines[index].lower().startswith(".ends"):
                index += 1
            subckts[words[1]] = (words[2:], "\n".join(lines[start:index + 1]))
        index += 1
    return subckts


def write_spice(netlist, kit, output):
    ports, instances = read_verilog(netlist)
    if sorted(ports) != sorted(PORTS[2:]):
        raise NetlistError(f"ports {ports} differ from {PORTS[2:]}")
    subckts = kit_subckts(kit)

    used = []
    lines = [f".subckt {TOP} {' '.join(PORTS)}"]
    for cell, name, pins in instances:
        if PHYSICAL_ONLY.search(cell):
            continue
        if cell not in subckts:
            raise NetlistError(f"cell {cell} is not in {kit}")
        order, _ = subckts[cell]
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            else:
                nodes.append(pins.get(pin) or f"open_{name}_{pin}")
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{name}: pins {unknown} are not on {cell}")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")
        if cell not in used:
            used.append(cell)
    lines.append(".ends")
    if not used:
        raise NetlistError("no cells")

    header = [
        f"* {TOP}: routed gate-level netlist from the stock flow, written by flow/gate_spice.py",
        "* Fill, tap and decap cells are left out because they hold no logic. The cells below",
        "* are copied from the PDK's sky130_fd_sc_hd SPICE and need its .option scale=1.0u.",
        "",
    ]
    cells = [subckts[cell][1] for cell in sorted(used)]
    Path(output).write_text("\n".join(header + lines + [""] + cells) + "\n")
    return len(lines) - 2, len(used)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="the flow's 6_final.v")
    parser.add_argument("output")
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("gate_spice: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        count, kinds = write_spice(arguments.netlist, Path(pdk_root) / KIT_CELLS, arguments.output)
    except (NetlistError, OSError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.output}: {count} instances of {kinds} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
