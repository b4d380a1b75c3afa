from collections import namedtuple

VERSION = "v {xschem version=3.4.5 file_version=1.2}"
NOTICE = "Typed out by xschem/scripts/generate.py; edit the tables there"
PORT_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}

Cell = namedtuple("Cell", "name ports items notes", defaults=((),))
Device = namedtuple("Device", "name symbol attributes nets pins reason")
Section = namedtuple("Section", "text")

# KIT PIN OFFSETS
NMOS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
RESISTOR = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}
MIM = {"c0": (0, -30), "c1": (0, 30)}
CAPACITOR = {"p": (0, -30), "m": (0, 30)}
DIODE = {"d1": (0, -30), "d0": (0, 30)}

# SHEET GRID
COLUMN = 400
ROW = 400
PER_ROW = 6
PORT_X = -400
SYMBOL_HALF_WIDTH = 80
STUB = 20  # pin stub outside the symbol box


# DEVICES

def mos(name, model, drain, gate, source, bulk, width, length, fingers=1, reason=""):
    pins = NMOS if model.startswith("nfet") else PMOS
    attributes = "name=%s L=%s W=%s nf=%d model=%s spiceprefix=X" % (name, length, width, fingers, model)
    return Device(name, "sky130_fd_pr/%s.sym" % model, attributes,
                  {"D": drain, "G": gate, "S": source, "B": bulk}, pins, reason)


def res(name, model, plus, minus, bulk, length, width=None, reason=""):
    size = "L=%s" % length if width is None else "W=%s L=%s" % (width, length)
    attributes = "name=%s %s model=%s spiceprefix=X" % (name, size, model)
    return Device(name, "sky130_fd_pr/%s.sym" % model, attributes,
                  {"P": plus, "M": minus, "B": bulk}, RESISTOR, reason)


def mim(name, top, bottom, width, length, reason=""):
    attributes = "name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X" % (name, width, length)
    return Device(name, "sky130_fd_pr/cap_mim_m3_1.sym", attributes, {"c0": top, "c1": bottom}, MIM, reason)


def wire_load(name, value, net, ground="vss"):
    return Device(name, "devices/capa.sym", "name=%s value=%s" % (name, value), {"p": net, "m": ground}, CAPACITOR, "")


def diode(name, model, anode, cathode, area, perimeter, reason="", spice_ignore=False):
    attributes = "name=%s model=%s area=%s perim=%s spiceprefix=X" % (name, model, area, perimeter)
    if spice_ignore:
        attributes += " spice_ignore=true"
    return Device(name, "sky130_fd_pr/diode.sym", attributes, {"d0": anode, "d1": cathode}, DIODE, reason)


def instance(name, child, **renamed):
    """Place a cell of ours; its pins keep their own names as nets unless renamed."""
    pins = {port: (x, y) for port, _, x, y in symbol_pins(child.ports)}
    nets = {port: renamed.get(port, port) for port, _ in child.ports}
    return Device(name, "%s.sym" % child.name, "name=%s" % name, nets, pins, "")


# SYMBOL

def symbol_sides(ports):
    sides = {"top": [], "bottom": [], "left": [], "right": []}
    for port, direction in ports:
        if port == "vdd":
            sides["top"].append(port)
        elif port == "vss":
            sides["bottom"].append(port)
        elif direction == "in":
            sides["left"].append(port)
        else:
            sides["right"].append(port)
    return sides


def symbol_height(ports):
    sides = symbol_sides(ports)
    return 10 * (max(len(sides["left"]), len(sides["right"]), 1) - 1) + 30


def symbol_pins(ports):
    """(port, direction, x, y) in port order, which is the order of the netlist pins."""
    sides = symbol_sides(ports)
    half_height = symbol_height(ports)
    edge_x = SYMBOL_HALF_WIDTH + STUB
    edge_y = half_height + STUB
    places = {}
    for i, port in enumerate(sides["left"]):
        places[port] = (-edge_x, -half_height + 30 + 20 * i)
    for i, port in enumerate(sides["right"]):
        places[port] = (edge_x, -half_height + 30 + 20 * i)
    for i, port in enumerate(sides["top"]):
        places[port] = (40 * i - 20 * (len(sides["top"]) - 1), -edge_y)
    for i, port in enumerate(sides["bottom"]):
        places[port] = (40 * i - 20 * (len(sides["bottom"]) - 1), edge_y)
    return [(port, direction) + places[port] for port, direction in ports]


def symbol_text(cell):
    half_width = SYMBOL_HALF_WIDTH
    half_height = symbol_height(cell.ports)
    lines = [VERSION, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}"]

    # box
    lines += ["L 4 %d %d %d %d {}" % corners for corners in (
        (-half_width, -half_height, half_width, -half_height),
        (half_width, -half_height, half_width, half_height),
        (half_width, half_height, -half_width, half_height),
        (-half_width, half_height, -half_width, -half_height))]

    # pins with stubs and names
    for port, direction, x, y in symbol_pins(cell.ports):
        if y == -(half_height + STUB):
            lines.append("L 4 %d %d %d %d {}" % (x, y, x, -half_height))
            lines.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (port, x - 8, -half_height + 4))
        elif y == half_height + STUB:
            lines.append("L 4 %d %d %d %d {}" % (x, half_height, x, y))
            lines.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (port, x - 8, half_height - 16))
        elif x < 0:
            lines.append("L 4 %d %d %d %d {}" % (x, y, -half_width, y))
            lines.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (port, -half_width + 5, y - 6))
        else:
            lines.append("L 4 %d %d %d %d {}" % (half_width, y, x, y))
            lines.append("T {%s} %d %d 0 1 0.15 0.15 {}" % (port, half_width - 5, y - 6))
        lines.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, port, direction))

    lines.append("T {@name} %d %d 0 0 0.2 0.2 {}" % (-half_width, -half_height - STUB - 25))
    lines.append("T {@symname} %d %d 0 0 0.2 0.2 {}" % (-half_width, half_height + STUB + 5))
    return "\n".join(lines) + "\n"


# SCHEMATIC

def label_lines(device, x, y):
    lines = []
    for pin, net in device.nets.items():
        dx, dy = device.pins[pin]
        flip = 1 if dx > 0 else 0  # lab_pin text runs left unless flipped
        lines.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l_%s_%s lab=%s}"
                     % (x + dx, y + dy, flip, device.name, pin, net))
    return lines


def schematic_text(cell):
    lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("T {%s} %d -400 0 0 0.3 0.3 {}" % (NOTICE, PORT_X - 20))
    for i, note in enumerate(cell.notes):
        lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, PORT_X - 20, -340 + 40 * i))
    for i, (port, direction) in enumerate(cell.ports):
        lines.append("C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}"
                     % (PORT_SYMBOLS[direction], PORT_X, 40 * i, i + 1, port))

    # devices row by row, a section starts a new row
    row, column = 0, 0
    for item in cell.items:
        if isinstance(item, Section):
            if column:
                row, column = row + 1, 0
            lines.append("T {%s} -100 %d 0 0 0.2 0.2 {}" % (item.text, ROW * row - 150))
            continue
        if column == PER_ROW:
            row, column = row + 1, 0
        x, y = COLUMN * column, ROW * row
        lines.append("C {%s} %d %d 0 0 {%s}" % (item.symbol, x, y, item.attributes))
        lines += label_lines(item, x, y)
        if item.reason:
            # alternate rows of reasons so long ones clear the next column
            lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (item.reason, x - 40, y + 50 + 25 * (column % 2)))
        column += 1
    return "\n".join(lines) + "\n"
