from schematic import Cell, Section, instance, mim, mos

N, P = "nfet_01v8", "pfet_01v8"
NLVT, PLVT = "nfet_01v8_lvt", "pfet_01v8_lvt"
CAP_SIDE = 15.66  # 0.5 pF mim unit

# PHASE DRIVER
PHASE_DRIVER = Cell("phase_driver", [
    ("vdd", "inout"), ("vss", "inout"), ("ph", "in"), ("pd", "in"), ("nbias", "in"), ("gn", "out"), ("gp", "out"),
], [
    mos("M1", P, "pdb", "pd", "vdd", "vdd", 0.42, 0.5, 1, "pd inverter, long against leakage at ff_hot"),
    mos("M2", N, "pdb", "pd", "vss", "vss", 0.42, 0.15, 1, "pd inverter"),
    mos("M3", P, "a", "ph", "vdd", "vdd", 0.84, 0.15, 1, "gating NAND, ph"),
    mos("M4", P, "a", "pdb", "vdd", "vdd", 0.84, 0.15, 1, "gating NAND, pd"),
    mos("M5", N, "a", "pdb", "n1", "vss", 0.84, 0.15, 1, "pd device on top, so n1 stays at vss in power-down"),
    mos("M6", N, "n1", "ph", "vss", "vss", 0.84, 0.15, 1, "gating NAND, ph"),
    mos("M7", P, "b", "a", "vdd", "vdd", 0.84, 0.5, 1, "inverter for the PMOS path, long against leakage"),
    mos("M8", N, "b", "a", "vss", "vss", 0.42, 0.15, 1, "inverter for the PMOS path"),
    mos("M9", P, "gn", "a", "vdd", "vdd", 1, 0.5, 1, "gn rise, switch turn-on, long against leakage"),
    mos("M10", N, "gn", "a", "sn", "vss", 2, 0.15, 1, "gn fall, small drop above the starving device"),
    mos("M11", N, "sn", "nbias", "vss", "vss", 2.2, 1, 1, "11 uA starving sink from nbias, 2 ns gn fall"),
    mos("M12", N, "gn", "pd", "vss", "vss", 0.42, 0.15, 1, "holds gn low in power-down, when nbias is at vss"),
    mos("M13", N, "gp", "b", "vss", "vss", 1, 0.15, 1, "gp fall, switch turn-on, not starved"),
    mos("M14", P, "gp", "b", "sp", "vdd", 4, 0.15, 1, "gp rise, small drop below the starving device"),
    mos("M15", P, "sp", "pb", "vdd", "vdd", 12, 0.5, 2, "60 uA starving source, 6:1 from M18, 2 ns gp rise"),
    mos("M16", P, "gp", "pdb", "vdd", "vdd", 0.42, 0.15, 1, "holds gp high in power-down"),
    mos("M17", N, "pb", "nbias", "vss", "vss", 2, 1, 1, "10 uA unit from nbias"),
    mos("M18", P, "pb", "pb", "vdd", "vdd", 2, 0.5, 1, "diode of the gp starving mirror, 10 uA"),
    mos("M19", P, "pb", "pdb", "vdd", "vdd", 0.42, 0.15, 1, "turns the gp mirror off in power-down"),
], notes=[
    "pd gates the phase first, so nothing toggles in power-down",
])

# CLAMP PAIR
CLAMP = Cell("clamp", [
    ("vdd", "inout"), ("vss", "inout"), ("pre", "inout"), ("x", "inout"), ("vclamp", "inout"),
    ("phc", "in"), ("sample_open", "in"), ("pd", "in"), ("nbias", "in"),
], [
    mim("C1", "x", "pre", CAP_SIDE, CAP_SIDE, "Cc unit, 0.5 pF at tt, top plate on x"),
    *[mim("C%d" % unit, "x", "pre", CAP_SIDE, CAP_SIDE) for unit in range(2, 9)],
    mos("M1", NLVT, "x", "gn", "vclamp", "vss", 6, 0.15, 1, "clamp NMOS, little overdrive near vclamp"),
    mos("M2", PLVT, "vclamp", "gp", "x", "vdd", 30, 0.35, 6, "clamp PMOS, 240 ohm at x 1.30 V on ss_cold"),
    Section("CLAMP PHASE"),
    mos("M3", P, "mid", "phc", "vdd", "vdd", 0.84, 0.15, 1, "on the vdd side, so mid stays near vdd in power-down"),
    mos("M4", P, "request", "sample_open", "mid", "vdd", 0.84, 0.5, 1, "long against leakage, off in power-down"),
    mos("M5", N, "request", "phc", "vss", "vss", 0.42, 0.15, 1, "NOR, phc"),
    mos("M6", N, "request", "sample_open", "vss", "vss", 0.42, 0.15, 1, "NOR, sample open"),
    mos("M7", P, "phase", "request", "vdd", "vdd", 0.84, 0.15, 1, "drives the driver NAND"),
    mos("M8", N, "phase", "request", "vss", "vss", 0.84, 0.15, 1, "fast fall at tc"),
    instance("xdrv", PHASE_DRIVER, ph="phase"),
], notes=[
    "The clamp closes again once the sample switch is open, so x cannot follow the next reset above vdd",
    "sample_open is high in power-down, so phc toggles no internal node",
])

# SAMPLE PAIR
SAMPLE = Cell("sample", [
    ("vdd", "inout"), ("vss", "inout"), ("x", "inout"), ("hold", "inout"), ("phs", "in"), ("pd", "in"), ("nbias", "in"),
    ("open", "out"),
], [
    mim("C1", "hold", "vss", CAP_SIDE, CAP_SIDE, "Ch unit, 0.5 pF at tt, top plate on hold"),
    mim("C2", "hold", "vss", CAP_SIDE, CAP_SIDE),
    mos("M1", NLVT, "x", "gn", "hold", "vss", 2, 0.15, 1, "sample NMOS, adds conductance at the low end"),
    mos("M2", PLVT, "hold", "gp", "x", "vdd", 3.5, 0.35, 1,
        "sample PMOS, 4.2 kohm at hold 0.98 V on ss_cold, small against injection"),
    mos("M3", PLVT, "hold", "gn", "hold", "vdd", 1.6, 0.35, 1,
        "gated by gn, takes back the M2 charge that reaches hold, width set in simulation"),
    mos("M4", NLVT, "hold", "gp", "hold", "vss", 1.0, 0.15, 1,
        "gated by gp, cancels M1 charge and gn feedthrough, width set in simulation"),
    mos("M5", PLVT, "vdd", "gp", "vdd", "vdd", 20, 0.35, 5, "gate load, gp as in the clamp pair"),
    instance("xdrv", PHASE_DRIVER, ph="phs"),
    Section("OPEN DETECTOR AND NON-OVERLAP DELAY"),
    mos("M6", P, "trip", "gp", "vdd", "vdd", 0.42, 0.5, 1, "long against leakage, off in power-down"),
    mos("M7", N, "trip", "gp", "foot", "vss", 0.42, 0.15, 1, "small, so gp keeps its edge"),
    mos("M8", N, "foot", "vdd", "vss", "vss", 0.42, 4, 1, "weak foot, puts the trip point well above vdd/2"),
    mos("M9", P, "delay1", "trip", "vdd", "vdd", 0.42, 2, 1, "delay, long"),
    mos("M10", N, "delay1", "trip", "vss", "vss", 0.42, 2, 1, "delay, long, off in power-down"),
    mos("M11", P, "delay2", "delay1", "vdd", "vdd", 0.42, 2, 1, "delay, long, off in power-down"),
    mos("M12", N, "delay2", "delay1", "vss", "vss", 0.42, 2, 1, "delay, long"),
    mos("M13", P, "open", "delay2", "vdd", "vdd", 0.84, 0.15, 1, "drives the clamp NOR"),
    mos("M14", N, "open", "delay2", "vss", "vss", 0.42, 0.5, 1, "long against leakage, off in power-down"),
], notes=[
    "open rises a few ns after gp reaches vdd, when gn is at vss as well; gn carries no detector load",
])

# CDS
CDS = Cell("cds", [
    ("vdd", "inout"), ("vss", "inout"), ("pre", "inout"), ("x", "inout"), ("hold", "inout"), ("vclamp", "inout"),
    ("phc", "in"), ("phs", "in"), ("pd", "in"), ("nbias", "in"),
], [
    instance("xclamp", CLAMP),
    instance("xsample", SAMPLE, open="sample_open"),
])

CELLS = [PHASE_DRIVER, CLAMP, SAMPLE, CDS]
