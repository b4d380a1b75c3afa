from schematic import Cell, instance, mim, mos, res

N, P = "nfet_01v8", "pfet_01v8"
NATIVE, PLVT = "nfet_03v3_nvt", "pfet_01v8_lvt"
HPO = "res_high_po"
HPO141 = "res_high_po_1p41"

# OTA
OTA = Cell("preamp_ota", [
    ("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("out", "out"),
    ("pd", "in"), ("nbias", "in"), ("pbias", "in"),
], [
    mos("M1", NATIVE, "f1", "inp", "tail", "vss", 20, 0.5, 2,
        "native pair, 10 um fingers, gm/Id about 14 at ss_cold so SR/f0 holds"),
    mos("M2", NATIVE, "f2", "inn", "tail", "vss", 20, 0.5, 2, "matches M1"),
    mos("M3", N, "tail", "nbf", "vss", "vss", 60, 1, 6, "tail 30 units, 330 uA, 57 V/us at ss_cold"),
    mos("M4", P, "f1", "pfold", "a1", "vdd", 350, 1, 14,
        "fold source 1.35 x tail, so f1 holds up while the pair slews"),
    mos("M5", P, "f2", "pfold", "a2", "vdd", 350, 1, 14, "matches M4"),
    mos("M6", P, "pfold", "pfold", "ar", "vdd", 15.4, 1, 1, "fold reference, 1/13 of M4 at 20 uA"),
    mos("M7", N, "pfold", "nbf", "vss", "vss", 4, 1, 1, "2 units, 20 uA into M6"),
    res("R1", HPO, "vdd", "a1", "vss", 2.06, width=2, reason="about 0.45 k, 0.2 V drop"),
    res("R2", HPO, "vdd", "a2", "vss", 2.06, width=2, reason="matches R1"),
    res("R3", HPO, "vdd", "ar", "vss", 30.2, width=1, reason="13 x R1 for the reference"),
    mos("M8", PLVT, "o1", "pcas", "f1", "vdd", 120, 1, 12, "LVT cascode, gate stays above vss at ss_cold, 10 um fingers as drawn"),
    mos("M9", PLVT, "d2", "pcas", "f2", "vdd", 120, 1, 12, "matches M8"),
    mos("M10", PLVT, "pcas", "pcas", "vdd", "vdd", 0.9, 2, 1, "weak diode sets fold Vsd near 0.45 V"),
    mos("M11", N, "pcas", "nbf", "vss", "vss", 2, 1, 1, "1 unit, 10 uA"),
    mos("M12", N, "o1", "ncas", "s1", "vss", 60, 0.5, 8, "NMOS cascode"),
    mos("M13", N, "d2", "ncas", "s2", "vss", 60, 0.5, 8, "matches M12"),
    mos("M14", N, "s1", "d2", "b1", "vss", 180, 1, 12, "mirror load, low Vov, degenerated"),
    mos("M15", N, "s2", "d2", "b2", "vss", 180, 1, 12, "matches M14"),
    res("R4", HPO, "b1", "vss", "vss", 2.5, width=2, reason="about 0.5 k, cuts load gm to about half"),
    res("R5", HPO, "b2", "vss", "vss", 2.5, width=2, reason="matches R4"),
    mos("M16", N, "ncas", "ncas", "vss", "vss", 1, 3.2, 1, "weak diode, ncas about 1.1 V"),
    mos("M17", P, "ncas", "pbias", "vdd", "vdd", 5, 1, 1, "1 unit, 10 uA"),
    mos("M18", P, "out", "o1", "vdd", "vdd", 200, 0.35, 20, "second stage, regular Vt for power-down leakage"),
    mos("M19", N, "out", "nbf", "vss", "vss", 80, 1, 8, "sink 40 units, 400 uA"),
    res("R6", HPO, "o1", "z", "vss", 1, width=1, reason="nulling resistor, about 1/gm of M18"),
    mim("C1", "z", "out", 29, 29, "Miller, two units of 1.7 pF, f0 33 to 44 MHz over corners"),
    mim("C2", "z", "out", 29, 29),
    res("R7", HPO, "nbias", "nbf", "vss", 3, width=0.35, reason="nbias filter, about 3 k, so nbf recovers from a step in ns"),
    mim("C3", "nbf", "vss", 28, 28, "1.6 pF, holds nbf against the kick of M19, so the rise settles at ff_hot"),
    mim("C4", "pfold", "vdd", 20, 20, "filters the fold reference"),
    mos("M20", P, "pdb", "pd", "vdd", "vdd", 1, 0.15, 1, "pd inverter"),
    mos("M21", N, "pdb", "pd", "vss", "vss", 0.5, 0.15, 1),
    mos("M22", P, "o1", "pdb", "vdd", "vdd", 1, 0.15, 1, "pulls o1 to vdd in power-down, out floats"),
])

# FEEDBACK
# Rf and Rg are two series units each, as drawn, because every unit's contact heads add about
# 280 ohm that a single merged resistor would not simulate.
FEEDBACK = Cell("preamp_feedback", [("out", "inout"), ("fb", "inout"), ("vref", "inout"), ("vss", "inout")], [
    res("R1", HPO141, "out", "rf_mid", "vss", 4.2, reason="Rf unit, 1.25 k with its heads at tt"),
    res("R2", HPO141, "rf_mid", "fb", "vss", 4.2, reason="Rf unit"),
    res("R3", HPO141, "fb", "rg_mid", "vss", 4.2, reason="Rg unit, gain 2"),
    res("R4", HPO141, "rg_mid", "vref", "vss", 4.2, reason="Rg unit"),
])

# PREAMP
# The feedback tap and the inverting input are separate ports, joined one level up, so that a
# testbench can break the loop of the drawn cell.
PREAMP = Cell("preamp", [
    ("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"), ("fb", "out"), ("vref", "in"),
    ("out", "out"), ("pd", "in"), ("nbias", "in"), ("pbias", "in"),
], [
    instance("x1", OTA, inn="inn"),
    instance("x2", FEEDBACK, fb="fb"),
])

CELLS = [OTA, FEEDBACK, PREAMP]
