import argparse
import heapq
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined"
TECH_LEF = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"

# corner: process, resistor and capacitor corners, supply, temperature, as signoff's corners
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", "typical", 1.80, 27),
    "ff_hot": ("ff", "low", "low", "low", "low", 1.89, 85),
}

SUPPLIES = ("vdd", "vss")
DEGENERATED = ("a1", "a2", "ar", "b1", "b2")
DROP_LIMIT_MV = 2.0

EXTRACT = """\
tech load {tech}
gds read {gds}
load preamp
select top cell
flatten preamp_flat
load preamp_flat
select top cell
extract path .
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o preamp_flat.spice
quit -noprompt
"""

DECK = """\
preamp resistance extraction at {corner}
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {models}/continuous/parameters_fet_{process}.spice
.include {models}/continuous/parameters_res_{res}.spice
.include {models}/continuous/parameters_cap_{cap}.spice
.include {models}/continuous/models_global.spice
.include {models}/continuous/models_fet.spice
.include {models}/continuous/models_bjt.spice
.include {models}/continuous/models_diodes.spice
.include {models}/continuous/models_resistors.spice
.include {models}/continuous/models_capacitors.spice
.include {models}/corners/{process}.spice
.include {models}/corners/{process}/specialized_cells.spice
.include {models}/rescap/res_{rescap_res}__cap_{rescap_cap}.spice
.include {models}/rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice
.include {bias}
.include {extracted}
.temp {temp}

* the extracted preamp on its own bias cell, in its closed loop at the reset level
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd nbias pbias bias
vreference vref 0 0.9
vlevel inp 0 1.0
xr vdd 0 inp fb fb vref pre pd nbias pbias preamp_flat

.control
set num_threads=1
set filetype=ascii
op
write {raw} all
.endc
.end
"""


# EXTRACTION
# Drops are taken to the metal over each device terminal. Diffusion, gate poly, local interconnect
# and the contacts into diffusion and poly get practically no resistance in a copy of the kit's
# technology file, because the kit's resistor model carries its heads (rhead), its MOS models are
# fitted on contacted devices, and local interconnect here only lands contacts under metal1. The
# kit's own file gives the same network with them, for comparison.

TECH = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.tech"
DEVICE_CONTACTS = re.compile(r"^(\s*contact\s+(?:ndc|pdc|mvndc|mvpdc|ndic|pdic|pc),\S*\s+)\d+", re.M)
DEVICE_LAYERS = re.compile(r"^(\s*resist\s+\((?:\*n|\*p|\*mvn|\*mvp|allpolynonres|allli)\S*\s+)\d+", re.M)


def wiring_tech(folder):
    text = TECH.read_text()
    text, contacts = DEVICE_CONTACTS.subn(lambda match: match.group(1) + "0", text)
    text, layers = DEVICE_LAYERS.subn(lambda match: match.group(1) + "1", text)
    if contacts == 0 or layers == 0:
        raise SystemExit(f"{TECH}: no device contacts or layers found")
    path = folder / "sky130A_wiring.tech"
    path.write_text(text)
    return path


def extract(folder, gds, tech):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.tcl").write_text(EXTRACT.format(gds=gds.resolve(), tech=tech.resolve()))
    with open(folder / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"],
                       cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, check=True)
    netlist = folder / "preamp_flat.spice"
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise SystemExit(f"magic wrote no resistance netlist, see {folder / 'magic.log'}")
    return netlist


def simulate(folder, netlist, corner):
    process, res, cap, rescap_res, rescap_cap, vdd, temp = CORNERS[corner]
    raw = folder / f"op_{corner}.raw"
    deck = folder / f"op_{corner}.spice"
    deck.write_text(DECK.format(corner=corner, models=MODELS, process=process, res=res, cap=cap,
                                rescap_res=rescap_res, rescap_cap=rescap_cap, temp=temp, vdd=vdd,
                                bias=Path("build/netlist/bias.spice").resolve(), extracted=netlist.resolve(),
                                raw=raw.name))
    # the kit's models stop on a parameter check without it
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    with open(folder / f"op_{corner}.log", "w") as log:
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    return read_raw(raw), vdd


def read_raw(path):
    names, values = [], []
    lines = path.read_text().splitlines()
    mode = None
    for line in lines:
        if line.startswith("Variables:"):
            mode = "variables"
            continue
        if line.startswith("Values:"):
            mode = "values"
            continue
        if mode == "variables" and line.strip():
            names.append(line.split()[1].lower())
        elif mode == "values" and line.strip():
            values.append(float(line.split()[-1]))
    if not names or len(values) != len(names):
        raise SystemExit(f"{path}: no operating point")
    voltages = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.*)\)", name)
        voltages[match.group(1) if match else name] = value
    return voltages


# NETLIST

def parse_netlist(path):
    devices, resistors = [], []
    text = path.read_text().replace("\n+", " ")
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == "preamp_flat":
            inside = True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Xx" and "cap_mim" not in line:
            nodes = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            devices.append({"model": nodes[-1], "nodes": nodes[:-1], "parameters": parameters})
        elif inside and fields[0][0] in "Rr":
            resistors.append((fields[1], fields[2], float(fields[3])))
    return devices, resistors


def read_positions(folder):
    # rnode name R C x y type
    scale = None
    for line in (folder / "preamp_flat.ext").read_text().splitlines():
        if line.startswith("scale "):
            fields = line.split()
            scale = float(fields[3]) / float(fields[1]) * 1e-5
            break
    positions = {}
    for line in (folder / "preamp_flat.res.ext").read_text().splitlines():
        if line.startswith("rnode "):
            fields = line.split()
            positions[fields[1].strip('"')] = (float(fields[4]) * scale, float(fields[5]) * scale)
    return positions


def net_of(node):
    return node.split(".")[0]


def schematic_devices(path):
    table = {}
    text = Path(path).read_text().replace("\n+", " ")
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            inside = fields[1] == "preamp_ota"
        if not inside:
            continue
        if len(fields) > 5 and fields[0].startswith("XM"):
            table[fields[0][1:]] = (fields[5], fields[1], fields[2], fields[3])
        elif len(fields) > 4 and fields[0].startswith("XR") and "res_high_po" in fields[4]:
            table[fields[0][1:]] = (fields[4], fields[1], "", fields[2])
    return table


def name_devices(devices, table):
    keys = defaultdict(list)
    for name, (model, drain, gate, source) in table.items():
        keys[(model.startswith("sky130_fd_pr__res"), gate, frozenset((drain, source)))].append(name)
    named = []
    for device in devices:
        nodes = [net_of(node) for node in device["nodes"]]
        resistor = device["model"].startswith("sky130_fd_pr__res")
        gate = "" if resistor else nodes[1]
        ends = (nodes[0], nodes[1]) if resistor else (nodes[0], nodes[2])
        names = keys.get((resistor, gate, frozenset(ends)), [])
        if len(names) > 1:
            raise SystemExit(f"extracted device on {nodes} matches {names}")
        device["name"] = names[0] if names else None
        named.append(device)
    return named


# NETWORK

def node_currents(resistors, voltages):
    currents = defaultdict(float)
    for first, second, value in resistors:
        current = (voltage(voltages, first) - voltage(voltages, second)) / value
        currents[first] += current
        currents[second] -= current
    return currents


# the extracted cell's ports and the testbench nets on them
PORTS = dict(zip("vdd vss inp inn fb vref out pd nbias pbias".split(),
                 "vdd 0 inp fb fb vref pre pd nbias pbias".split()))


def voltage(voltages, node):
    key = PORTS.get(node.lower(), node.lower())
    if key == "0":
        return 0.0
    for name in (f"xr.{key}", key):
        if name in voltages:
            return voltages[name]
    raise KeyError(node)


def port_voltage(voltages, net, vdd):
    return vdd if net == "vdd" else 0.0


# REPORT

def drops(devices, resistors, voltages, vdd):
    currents = node_currents([r for r in resistors if net_of(r[0]) in SUPPLIES + DEGENERATED + ("tail",)],
                             voltages)
    heads = {}
    for device in devices:
        if device["name"] and device["model"].startswith("sky130_fd_pr__res"):
            ends = {net_of(node): node for node in device["nodes"][:2]}
            for supply in SUPPLIES:
                for net in DEGENERATED:
                    if supply in ends and net in ends:
                        heads[net] = (device["name"], ends[supply], ends[net], supply)

    rows = defaultdict(lambda: {"drop": 0.0, "current": 0.0, "sources": set(), "via": ""})
    for device in devices:
        name = device["name"]
        if not name or device["model"].startswith("sky130_fd_pr__res"):
            continue
        source = device["nodes"][2]
        drain = device["nodes"][0]
        for node in (source, drain):
            net = net_of(node)
            if net in SUPPLIES:
                drop = abs(port_voltage(voltages, net, vdd) - voltage(voltages, node))
                via = ""
            elif net in heads:
                resistor, supply_head, device_head, supply = heads[net]
                drop = abs(port_voltage(voltages, supply, vdd) - voltage(voltages, supply_head)) \
                    + abs(voltage(voltages, device_head) - voltage(voltages, node))
                via = resistor
            else:
                continue
            row = rows[name]
            row["drop"] = max(row["drop"], drop)
            row["via"] = via
            if node not in row["sources"]:
                row["sources"].add(node)
                row["current"] += abs(currents.get(node, 0.0))
    return rows


def tail_drop(devices, voltages):
    def tail_nodes(names):
        return [voltage(voltages, node) for device in devices if device["name"] in names
                for node in device["nodes"][:3] if net_of(node) == "tail"]
    return max(tail_nodes(("M1", "M2"))) - min(tail_nodes(("M3",)))


def straps(layout_log):
    found = []
    for line in Path(layout_log).read_text().splitlines():
        fields = line.split()
        if len(fields) == 7 and fields[0] == "strap":
            found.append((fields[1], fields[2], *map(float, fields[3:])))
    if not found:
        raise SystemExit(f"{layout_log}: no straps logged (make layout)")
    return found


def rings(layout_log):
    found = []
    for line in Path(layout_log).read_text().splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0] == "ring":
            found.append((fields[1], *map(float, fields[2:])))
    return found


# The rings carry no DC current, so each is judged by its resistance to the supply port. The
# shortest path through the network is an upper bound on that resistance.
def ring_resistance(ring_list, resistors, positions):
    graph = defaultdict(list)
    for first, second, value in resistors:
        graph[first].append((second, value))
        graph[second].append((first, value))
    results = []
    for net, left, bottom, right, top in ring_list:
        distance = {net: 0.0}
        queue = [(0.0, net)]
        while queue:
            reach, node = heapq.heappop(queue)
            if reach > distance.get(node, math.inf):
                continue
            for other, value in graph[node]:
                if reach + value < distance.get(other, math.inf):
                    distance[other] = reach + value
                    heapq.heappush(queue, (reach + value, other))
        worst = 0.0
        for node, (x, y) in positions.items():
            if net_of(node) != net or node not in distance:
                continue
            inside = left - 0.5 <= x <= right + 0.5 and bottom - 0.5 <= y <= top + 0.5
            edge = min(abs(x - left), abs(x - right), abs(y - bottom), abs(y - top)) <= 0.5
            if inside and edge:
                worst = max(worst, distance[node])
        results.append((net, left, bottom, right, top, worst))
    return results


def strap_currents(strap_list, resistors, positions, voltages):
    branches = []
    for first, second, value in resistors:
        if net_of(first) not in SUPPLIES or first not in positions or second not in positions:
            continue
        current = (voltage(voltages, first) - voltage(voltages, second)) / value
        branches.append((positions[first], positions[second], current))
    results = []
    for net, layer, x1, y1, x2, y2 in strap_list:
        horizontal = x2 - x1 > y2 - y1
        width = min(x2 - x1, y2 - y1)
        inside = [(a, b, current) for a, b, current in branches
                  if all(x1 - 0.01 <= p[0] <= x2 + 0.01 and y1 - 0.01 <= p[1] <= y2 + 0.01 for p in (a, b))]
        axis = 0 if horizontal else 1
        start, end = (x1, x2) if horizontal else (y1, y2)
        largest = 0.0
        for step in range(int((end - start) / 0.5)):
            cut = start + 0.25 + 0.5 * step
            total = 0.0
            for a, b, current in inside:
                if a[axis] < cut <= b[axis]:
                    total += current
                elif b[axis] < cut <= a[axis]:
                    total -= current
            largest = max(largest, abs(total))
        results.append((net, layer, x1, y1, x2, y2, width, largest))
    return results


def metal_limits():
    # mA/um for metals, mA per cut for contacts and vias
    limits = {}
    layer = None
    for line in TECH_LEF.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["LAYER"]:
            layer = fields[1]
        elif fields[:2] == ["DCCURRENTDENSITY", "AVERAGE"] and layer:
            limits[layer] = float(fields[2])
    return limits


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--gds", type=Path, default=Path("build/layout/preamp.gds"))
    parser.add_argument("--schematic", type=Path, default=Path("build/netlist/preamp.spice"))
    parser.add_argument("--layout-log", type=Path, default=Path("build/layout/preamp.log"))
    arguments = parser.parse_args(argv)
    arguments.folder.mkdir(parents=True, exist_ok=True)
    table = schematic_devices(arguments.schematic)
    limits = metal_limits()
    lef_layer = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4"}
    strap_list = straps(arguments.layout_log)

    # the wiring network and the kit's own, with the device contacts
    networks = {}
    for kind, tech in (("wiring", wiring_tech(arguments.folder)), ("kit", TECH)):
        folder = arguments.folder / kind
        netlist = extract(folder, arguments.gds, tech)
        devices, resistors = parse_netlist(netlist)
        networks[kind] = (folder, netlist, name_devices(devices, table), resistors)
        supply = sum(1 for r in resistors if net_of(r[0]) in SUPPLIES)
        print(f"{kind} network: {len(resistors)} resistors, {supply} on vdd and vss")
    positions = read_positions(networks["wiring"][0])

    failed = False
    for corner in CORNERS:
        results = {}
        for kind, (folder, netlist, devices, resistors) in networks.items():
            voltages, vdd = simulate(folder, netlist, corner)
            results[kind] = (voltages, drops(devices, resistors, voltages, vdd), tail_drop(devices, voltages))
        voltages, rows, tail = results["wiring"]
        kit_rows = results["kit"][1]
        print(f"\n{corner}: drop from the supply port to the source of each device")
        print(f"{'device':8} {'through':8} {'current uA':>11} {'wiring mV':>10} {'kit file mV':>12}")
        for name in sorted(rows, key=lambda n: (len(n), n)):
            row = rows[name]
            with_kit = kit_rows[name]["drop"] if name in kit_rows else float("nan")
            print(f"{name:8} {row['via'] or '-':8} {row['current'] * 1e6:11.1f} {row['drop'] * 1e3:10.3f} "
                  f"{with_kit * 1e3:12.3f}")
            if corner == "tt" and row["drop"] * 1e3 > DROP_LIMIT_MV:
                failed = True
        print(f"tail strap, pair sources to M3 drains: {tail * 1e3:.3f} mV wiring, "
              f"{results['kit'][2] * 1e3:.3f} mV with the kit file")

        resistors = networks["wiring"][3]
        supply_resistors = [r for r in resistors if net_of(r[0]) in SUPPLIES]
        print(f"\n{corner}: supply straps, largest current across the strap")
        print(f"{'net':4} {'layer':5} {'from x,y um':>16} {'to x,y um':>16} {'width um':>8} {'mA':>7} "
              f"{'mA/um':>7} {'limit':>6}")
        for net, layer, x1, y1, x2, y2, width, current in strap_currents(strap_list, supply_resistors,
                                                                        positions, voltages):
            density = current * 1e3 / width
            limit = limits[lef_layer[layer]]
            print(f"{net:4} {layer:5} {x1:7.2f},{y1:7.2f} {x2:7.2f},{y2:7.2f} {width:8.2f} "
                  f"{current * 1e3:7.3f} {density:7.3f} {limit:6.1f}")
            if density > limit:
                failed = True

    resistors = networks["wiring"][3]
    print("\ntap rings, largest resistance from the ring's metal to its supply port")
    print(f"{'net':4} {'from x,y um':>16} {'to x,y um':>16} {'ohm':>7}")
    for net, left, bottom, right, top, worst in ring_resistance(rings(arguments.layout_log), resistors,
                                                                 positions):
        print(f"{net:4} {left:7.2f},{bottom:7.2f} {right:7.2f},{top:7.2f} {worst:7.1f}")

    print("\nlimits from", TECH_LEF.name, "(DC average at Tj = 90 C):",
          ", ".join(f"{layer} {value} {'mA per cut' if 'con' in layer or 'via' in layer else 'mA/um'}"
                    for layer, value in limits.items()))
    if failed:
        print(f"FAIL: a wiring drop above {DROP_LIMIT_MV} mV at tt or a strap above its limit")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
