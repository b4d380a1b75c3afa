v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1200 -680 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -640 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1200 -600 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -1200 -560 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 1800 -130 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 700 -390 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -1200 -120 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} -900 -60 0 0 {name=p8 lab=pbias}

T {FOLD REFERENCE} -1160 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -1080 -460 0 0 {name=R3 W=1 L=1.85 model=res_high_po spiceprefix=X}
T {scaled with R1
for the reference} -1060 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1080 -490 3 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -1100 -460 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -360 0 0 {name=M6 L=1 W=43 nf=1 model=pfet_01v8 spiceprefix=X}
T {fold reference, 25 uA,
at the density of M4} -1250 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1080 -360 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -200 0 0 {name=M7 L=1 W=5.05 nf=1 model=nfet_01v8 spiceprefix=X}
T {2.5 units, 25 uA into M6,
from its own filter} -1050 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1120 -200 0 0 {name=l4 lab=nbr}
C {devices/lab_pin.sym} -1080 -200 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -1080 -170 1 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -330 2 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {filters the
fold reference} -980 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1000 -360 3 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -940 -280 0 1 {name=l8 lab=pfold}
C {devices/lab_wire.sym} -1080 -430 0 0 {name=l9 lab=ar}
N -1080 -430 -1080 -390 {}
N -1080 -330 -1080 -230 {}
N -1120 -360 -1140 -360 {}
N -1140 -360 -1140 -300 {}
N -1140 -300 -1080 -300 {}
N -1080 -280 -1000 -280 {}
N -1000 -300 -1000 -280 {}
N -1000 -280 -940 -280 {}

T {NBF FILTER} -1160 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -1080 -60 0 0 {name=R7 W=0.35 L=3 model=res_high_po spiceprefix=X}
T {about 3 k from the local diode,
nbf recovers in ns} -1060 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1080 -90 3 0 {name=l94 lab=nbl}
C {devices/lab_pin.sym} -1100 -60 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1080 60 0 0 {name=C3 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
T {1.6 pF, holds nbf against the kick
of M19, so the rise settles at ff_hot} -1060 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1080 90 1 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -1000 0 0 1 {name=l12 lab=nbf}
N -1080 -30 -1080 30 {}
N -1080 0 -1000 0 {}

T {LOCAL BIAS FOR NBF} -1560 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -60 0 0 {name=M23 L=1 W=20 nf=4 model=pfet_01v8 spiceprefix=X}
T {4 units, 40 uA, so that nbl is
low enough in impedance for the kick
to clear before the clamp opens} -1370 -30 0 0 0.2 0.2 {}
T {The tail and the sink take their bias
from this diode, fed from pbias, so their
kick at each reset edge stays off nbias,
which the follower's sink shares} -1560 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1380 -90 3 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} -1380 -60 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} -1420 -60 0 0 {name=l97 lab=pbias}
C {sky130_fd_pr/nfet_01v8.sym} -1400 80 0 0 {name=M24 L=1 W=8.6 nf=4 model=nfet_01v8 spiceprefix=X}
T {diode of 4 units, each 7 % wider than the
bias cell's: the tail and sink run 7 % below
the unit ratio, which holds f0 below 48 MHz
at ff_hot} -1370 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1380 80 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} -1380 110 1 0 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1520 80 0 1 {name=M25 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {pd clamps nbl} -1680 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1500 80 0 1 {name=l100 lab=pd}
C {devices/lab_pin.sym} -1540 80 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} -1540 110 1 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} -1300 0 0 1 {name=l103 lab=nbl}
N -1380 -30 -1380 50 {}
N -1420 80 -1440 80 {}
N -1440 80 -1440 20 {}
N -1440 20 -1380 20 {}
N -1380 0 -1300 0 {}
N -1540 50 -1540 20 {}
N -1540 20 -1440 20 {}

T {REFERENCE FILTER} -1160 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -1080 240 0 0 {name=R8 W=0.35 L=3 model=res_high_po spiceprefix=X}
T {own filter for M7 and M11,
away from the tail's kick} -1060 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1100 240 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} -1080 210 3 0 {name=l91 lab=nbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1080 360 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF} -1060 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1080 390 1 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} -1000 300 0 1 {name=l93 lab=nbr}
N -1080 270 -1080 330 {}
N -1080 300 -1000 300 {}

T {CASCODE BIAS} -860 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -360 0 0 {name=M10 L=1 W=40 nf=2 model=pfet_01v8 spiceprefix=X}
T {regular-Vt diode near the density of the
LVT cascodes: f1 sits the two thresholds'
difference, about 0.3 V, below vdd at every
corner, so M4 keeps its Vsd at ss_cold and
the pair its headroom at ff, 85 C, 1.71 V} -770 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -780 -390 3 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -780 -360 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 -200 0 0 {name=M11 L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
T {1 unit, 10 uA} -750 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -820 -200 0 0 {name=l15 lab=nbr}
C {devices/lab_pin.sym} -780 -200 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} -780 -170 1 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -700 -280 0 1 {name=l18 lab=pcas}
N -780 -330 -780 -230 {}
N -820 -360 -840 -360 {}
N -840 -360 -840 -300 {}
N -840 -300 -780 -300 {}
N -780 -280 -700 -280 {}

C {sky130_fd_pr/pfet_01v8.sym} -800 -60 0 0 {name=M17 L=1 W=5 nf=1 model=pfet_01v8 spiceprefix=X}
T {1 unit, 10 uA} -770 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -780 -90 3 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -780 -60 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 80 0 0 {name=M16 L=3.2 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {weak diode,
ncas about 1.1 V} -750 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -780 80 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} -780 110 1 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -700 0 0 1 {name=l23 lab=ncas}
N -900 -60 -820 -60 {}
N -780 -30 -780 50 {}
N -820 80 -840 80 {}
N -840 80 -840 20 {}
N -840 20 -780 20 {}
N -780 0 -700 0 {}

T {INPUT PAIR AND FOLDED CASCODE} -400 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -180 -460 0 1 {name=R2 W=12 L=1.0 model=res_high_po spiceprefix=X}
T {matches R1} -200 -430 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -490 3 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -160 -460 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 -460 0 0 {name=R1 W=12 L=1.0 model=res_high_po spiceprefix=X}
T {about 60 ohm, 24 mV at tt, a small
drop so M4 keeps its Vsd at ss_cold} 200 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -490 3 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 160 -460 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -160 -360 0 1 {name=M5 L=1 W=700 nf=28 model=pfet_01v8 spiceprefix=X}
T {matches M4} -190 -330 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -360 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 -360 0 0 {name=M4 L=1 W=700 nf=28 model=pfet_01v8 spiceprefix=X}
T {fold source, 1.35 x tail, so f1 holds up
while the pair slews; wide for a low
Vdsat at ff_hot and 1.71 V} 190 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -360 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 0 -360 3 0 {name=l30 lab=pfold}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -160 -200 0 1 {name=M2 L=0.5 W=19 nf=2 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} -140 -200 0 1 {name=l32 lab=inn}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 160 -200 0 0 {name=M1 L=0.5 W=19 nf=2 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l34 lab=inp}
T {M1, M2: native pair, 9.5 um fingers, narrowed
with the larger tail so f0 stays below 48 MHz at
ff_hot while the slew current rises} -300 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M3 L=1 W=76 nf=6 model=nfet_01v8 spiceprefix=X}
T {tail 38 units, about 390 uA,
slew current for the larger Cc} 50 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l35 lab=nbf}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 20 -50 1 0 {name=l37 lab=vss}
C {devices/lab_wire.sym} -180 -430 0 0 {name=l38 lab=a2}
C {devices/lab_wire.sym} 180 -430 0 0 {name=l39 lab=a1}
C {devices/lab_wire.sym} 20 -140 0 0 {name=l40 lab=tail}
N -180 -430 -180 -390 {}
N 180 -430 180 -390 {}
N -140 -360 0 -360 {}
N 0 -360 140 -360 {}
N -180 -330 -180 -230 {}
N 180 -330 180 -230 {}
N -180 -170 -180 -140 {}
N 180 -170 180 -140 {}
N -180 -140 180 -140 {}
N 20 -140 20 -110 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -440 -250 0 1 {name=M9 L=1 W=120 nf=12 model=pfet_01v8_lvt spiceprefix=X}
T {matches M8} -470 -215 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -460 -250 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -420 -250 0 1 {name=l42 lab=pcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -250 0 0 {name=M8 L=1 W=120 nf=12 model=pfet_01v8_lvt spiceprefix=X}
T {LVT cascode, gate stays
above vss at ss_cold} 470 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 -250 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l44 lab=pcas}
C {sky130_fd_pr/nfet_01v8.sym} -440 -130 0 1 {name=M13 L=0.5 W=60 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -460 -130 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} -420 -130 0 1 {name=l46 lab=ncas}
T {matches M12} -470 -95 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -130 0 0 {name=M12 L=0.5 W=60 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l48 lab=ncas}
T {NMOS cascode} 470 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -440 0 0 1 {name=M15 L=1 W=180 nf=12 model=nfet_01v8 spiceprefix=X}
T {matches M14} -470 35 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -460 0 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=M14 L=1 W=180 nf=12 model=nfet_01v8 spiceprefix=X}
T {mirror load, low Vov,
degenerated} 470 35 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 460 0 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -460 100 0 1 {name=R5 W=2 L=2.5 model=res_high_po spiceprefix=X}
T {matches R4} -480 140 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -440 100 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} -460 130 1 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 100 0 0 {name=R4 W=2 L=2.5 model=res_high_po spiceprefix=X}
T {about 0.5 k, cuts load
gm to about half} 480 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 100 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 460 130 1 0 {name=l54 lab=vss}
C {devices/lab_wire.sym} -300 -280 0 0 {name=l55 lab=f2}
C {devices/lab_wire.sym} 300 -280 0 0 {name=l56 lab=f1}
C {devices/lab_wire.sym} -340 -190 0 0 {name=l57 lab=d2}
C {devices/lab_wire.sym} 460 -190 0 0 {name=l58 lab=o1}
C {devices/lab_wire.sym} -460 -30 0 0 {name=l59 lab=s2}
C {devices/lab_wire.sym} 460 -30 0 0 {name=l60 lab=s1}
C {devices/lab_wire.sym} -460 70 0 0 {name=l61 lab=b2}
C {devices/lab_wire.sym} 460 70 0 0 {name=l62 lab=b1}
N -180 -280 -460 -280 {}
N 180 -280 460 -280 {}
N -460 -220 -460 -160 {}
N 460 -220 460 -160 {}
N -460 -100 -460 -30 {}
N 460 -100 460 -30 {}
N -460 30 -460 70 {}
N 460 30 460 70 {}
N -420 0 420 0 {}
N -460 -190 -340 -190 {}
N -340 -190 -340 0 {}


T {POWER-DOWN} 760 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -440 0 0 {name=M20 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
T {pd inverter} 850 -410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 840 -470 3 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 840 -440 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 -340 0 0 {name=M21 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -340 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 840 -310 1 0 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M22 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
T {pulls o1 to vdd in
power-down, out floats} 1130 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -330 3 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l71 lab=vdd}
C {devices/lab_wire.sym} 1040 -390 0 0 {name=l72 lab=pdb}
N 840 -410 840 -370 {}
N 800 -440 780 -440 {}
N 780 -440 780 -340 {}
N 780 -340 800 -340 {}
N 700 -390 780 -390 {}
N 840 -390 1040 -390 {}
N 1040 -390 1040 -300 {}
N 1040 -300 1080 -300 {}
N 1120 -270 1120 -190 {}

T {SECOND STAGE} 1340 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=M18 L=0.35 W=200 nf=20 model=pfet_01v8 spiceprefix=X}
T {second stage, regular Vt
for power-down leakage} 1430 -215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -280 3 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M19 L=1 W=80 nf=8 model=nfet_01v8 spiceprefix=X}
T {sink 40 units, about 410 uA} 1450 35 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l75 lab=nbf}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1420 30 1 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 -400 3 0 {name=R6 W=1 L=1.3 model=res_high_po spiceprefix=X}
T {nulling resistor, about 0.8 k,
holds f0 below 48 MHz at ff_hot with C6} 1320 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 -380 1 0 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 3 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -480 3 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {C1, C2: Miller, two units of 1.8 pF (the largest MIM unit), model f0 31 to 46 MHz over corners} 1380 -560 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1440 -400 0 0 {name=l79 lab=z}
N 460 -190 1300 -190 {}
N 1300 -190 1300 -250 {}
N 1300 -250 1380 -250 {}
N 1300 -250 1300 -400 {}
N 1300 -400 1330 -400 {}
N 1390 -400 1440 -400 {}
N 1440 -400 1470 -400 {}
N 1440 -400 1440 -480 {}
N 1440 -480 1470 -480 {}
N 1530 -400 1600 -400 {}
N 1530 -480 1600 -480 {}
N 1600 -480 1600 -130 {}
N 1420 -220 1420 -30 {}
N 1420 -130 1800 -130 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -70 0 0 {name=C6 model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
T {1.2 pF on out, the load that holds
the output noise down above f0} 1720 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -40 1 0 {name=l80 lab=vss}
N 1700 -130 1700 -100 {}

