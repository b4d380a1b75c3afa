from schematic import Cell, Section, diode, mos, wire_load

PORTS = [("vdd", "inout"), ("vss", "inout"), ("hold", "in"), ("out", "out"), ("nbias", "in")]

FOLLOWER = Cell("follower", PORTS, [
    Section("FOLLOWER"),
    mos("M1", "nfet_01v8_lvt", "vdd", "hold", "out", "out", 400, 0.5, 40,
        "W=400 for gm and matching, body on source in its own p-well"),
    diode("D1", "model__parasitic__diode_pw2dn", "out", "vdd", 800, 140,
          "p-well to deep n-well under M1, about 56 x 14 um, 0.25 pF", spice_ignore=True),

    Section("SINK"),
    mos("M2", "nfet_01v8", "out", "nbias", "vss", "vss", 60, 1, 30,
        "30 units from nbias, 300 uA. L=1 for output resistance, nf=30 so every finger is a W=2 L=1 unit"),

    Section("Cw1 and Cwell are estimates until the block is drawn"),
    wire_load("Cw1", "30f", "out"),
    wire_load("Cwell", "0.25p", "out", ground="vdd"),
], notes=[
    "D1 is left out of the netlist. The kit's pw2dn model with its series resistance injects about 10 uA"
    " into out in ngspice 45 and makes out ripple by millivolts in a transient. Cwell stands in for its"
    " junction capacitance at about 1 V of reverse bias.",
])

CELLS = [FOLLOWER]
