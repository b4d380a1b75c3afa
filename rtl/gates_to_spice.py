r"""Writes the SPICE netlist of a gate-level netlist of sky130_fd_sc_hd cells.

    python3 rtl/gates_to_spice.py 6_final.v CELLS.spice build/netlist/sequencer.spice

The input is the flow's routed netlist (or any single-module netlist of kit cells that Yosys or
OpenROAD writes), whose escaped names such as \count[0]$_DFFE_PP0P_ become plain SPICE names.

Pin order comes from the .subckt lines of the kit's cell file (CELLS.spice). The subcircuit's
ports are vdd vss and then the module's ports in their Verilog order.
"""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CELL_PREFIX = "sky130_fd_sc_hd__"
CONSTANT = re.compile(r"\d+'[bh][01]")


class NetlistError(RuntimeError):
    pass


# KIT PIN ORDER

def read_pin_orders(text):
    """Subcircuit name to its pin list, from .subckt lines with their + continuations."""
    joined = re.sub(r"\n\+", " ", text)
    orders = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            orders[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return orders


# GATE-LEVEL VERILOG

def node_name(net):
    r"""A SPICE name for a Verilog net or instance: count[1] becomes count_1, _05_ becomes n_05_,
    and the escaped \count[0]$_DFFE_PP0P_ becomes count_0__DFFE_PP0P_."""
    net = net.strip()
    escaped = net.startswith("\\")
    net = net.lstrip("\\")
    node = re.sub(r"\[(\d+)\]", r"_\1", net)
    if escaped:
        node = re.sub(r"[^A-Za-z0-9_]", "_", node)
    if not re.fullmatch(r"[A-Za-z0-9_]+", node):
        raise NetlistError(f"net '{net}' has no plain SPICE name")
    return node if node[0].isalpha() else "n" + node


def check_unique(names, what):
    """Two Verilog names that become one SPICE name would short two nets or two instances."""
    seen = {}
    for name in names:
        verilog = name.strip().lstrip("\\")
        node = node_name(name)
        if seen.setdefault(node, verilog) != verilog:
            raise NetlistError(f"{what} '{seen[node]}' and '{verilog}' both become '{node}'")


def read_module(text):
    """Ports, cell instances and assign aliases of the one module in a Yosys netlist."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.DOTALL)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, port_list, body = modules[0]
    ports = [port.strip() for port in port_list.split(",") if port.strip()]

    instances = []
    aliases = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        assign = re.fullmatch(r"assign (\S+) = (\S+)", statement)
        if assign:
            aliases.append((assign.group(1), assign.group(2)))
            continue
        instance = re.fullmatch(r"(\w+) (\S+) \((.*)\)", statement)
        if not instance or not instance.group(1).startswith(CELL_PREFIX):
            raise NetlistError(f"unread statement: {statement[:80]}")
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", instance.group(3)))
        instances.append((instance.group(1), instance.group(2), pins))
    if not instances:
        raise NetlistError(f"module {name} has no cells")
    return name, ports, instances, aliases


# SPICE

def write_subcircuit(verilog, pin_orders, source=""):
    name, ports, instances, aliases = read_module(verilog)
    check_unique([instance for _, instance, _ in instances], "instances")
    nets = ports + [net for _, _, pins in instances for net in pins.values()] + [net for pair in aliases for net in pair]
    check_unique([net for net in nets if net.strip() and not CONSTANT.fullmatch(net.strip())], "nets")

    # assign a = b joins two nets under the port's name where one side is a port
    joined = {}
    for left, right in aliases:
        if CONSTANT.fullmatch(right):
            raise NetlistError(f"constant on {left}: map constants to tie cells first")
        keep, drop = (left, right) if left in ports else (right, left)
        joined[node_name(drop)] = node_name(keep)

    lines = [f"* {name}, sky130_fd_sc_hd cells, written by rtl/gates_to_spice.py from {source}".rstrip(),
             f".subckt {name} vdd vss {' '.join(node_name(port) for port in ports)}"]
    floating = 0
    for cell, instance, pins in instances:
        if cell not in pin_orders:
            raise NetlistError(f"{cell} is not in the kit's cell file")
        nodes = []
        for pin in pin_orders[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin, "").strip():
                net = pins[pin].strip()
                if CONSTANT.fullmatch(net):
                    raise NetlistError(f"constant on {instance}.{pin}: map constants to tie cells first")
                node = node_name(net)
                nodes.append(joined.get(node, node))
            else:
                floating += 1
                nodes.append(f"unconnected_{floating}")
        unknown = set(pins) - set(pin_orders[cell])
        if unknown:
            raise NetlistError(f"{instance}: pins {sorted(unknown)} are not pins of {cell}")
        lines.append(f"x{node_name(instance)} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", type=Path)
    parser.add_argument("cells", type=Path, help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)

    try:
        pin_orders = read_pin_orders(arguments.cells.read_text())
        netlist = write_subcircuit(arguments.verilog.read_text(), pin_orders, str(arguments.verilog))
    except (OSError, NetlistError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
