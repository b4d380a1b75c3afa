from schematic import Cell, Section, mos, res, wire_load

N, P = "nfet_01v8", "pfet_01v8"

PORTS = [("vdd", "inout"), ("vss", "inout"), ("pd", "in"), ("nbias", "out"), ("pbias", "out")]

# START-UP stays one block at the end of the table, so that it reads and can be removed whole.
BIAS = Cell("bias", PORTS, [
    Section("CORE"),
    mos("M3", P, "ng", "pg", "vdd", "vdd", 20, 4, 2, "10 uA, L=4 for matching, mirrors M4"),
    mos("M4", P, "pg", "pg", "vdd", "vdd", 20, 4, 2, "10 uA diode, L=4 for matching"),
    mos("M1", N, "ng", "ng", "vss", "vss", 8, 4, 1, "10 uA diode, L=4 for matching, gm = 1/R1"),
    mos("M2", N, "pg", "ng", "nr", "vss", 32, 4, 4, "K = 4 units, so gm of M1 is 1/R1"),
    res("R1", "res_high_po_1p41", "nr", "vss", "vss", 36, reason="sets the 10 uA unit at tt"),

    Section("OUTPUT BRANCHES"),
    mos("M5", P, "nbias", "pg", "vdd", "vdd", 40, 4, 2, "twice M4, feeds the nbias diode"),
    mos("M6", N, "nbias", "nbias", "vss", "vss", 4, 1, 2, "nbias diode, 2 units, 20 uA"),
    mos("M8", P, "pbias", "pbias", "vdd", "vdd", 10, 1, 2, "pbias diode, 2 units, 20 uA"),
    mos("M7", N, "pbias", "ng", "vss", "vss", 16, 4, 2, "twice M1, drains the pbias diode"),

    Section("Cw1, Cw2 are wire-load estimates until the block is drawn"),
    wire_load("Cw1", "50f", "nbias"),
    wire_load("Cw2", "50f", "pbias", ground="vdd"),

    Section("POWER-DOWN"),
    mos("M9", P, "pdb", "pd", "vdd", "vdd", 0.42, 0.5, 1, "pd inverter, L=0.5 to cut leakage"),
    mos("M10", N, "pdb", "pd", "vss", "vss", 0.5, 0.15, 1, "pd inverter"),
    mos("M11", P, "pg", "pdb", "vdd", "vdd", 1, 0.15, 1, "pulls pg to vdd in power-down"),
    mos("M12", N, "ng", "pd", "vss", "vss", 1, 0.15, 1, "pulls ng to vss in power-down"),
    mos("M13", P, "pbias", "pdb", "vdd", "vdd", 1, 0.15, 1, "pbias to vdd"),
    mos("M14", N, "nbias", "pd", "vss", "vss", 1, 0.15, 1, "nbias to vss"),

    Section("START-UP"),
    mos("M15", P, "su", "pd", "vdd", "vdd", 0.42, 7.9, 1, "weak pull-up, under 1 uA"),
    mos("M16", N, "su", "pd", "vss", "vss", 0.42, 0.15, 1, "holds su low in power-down"),
    mos("M17", N, "su", "ng", "vss", "vss", 2, 1, 1, "unit copy, releases su once the core runs"),
    mos("M18", N, "pg", "su", "vss", "vss", 0.42, 1, 1, "pulls pg down while su is high"),
])

CELLS = [BIAS]
