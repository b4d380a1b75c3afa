v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -520 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -480 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -360 0 0 {name=p3 lab=x}
C {devices/iopin.sym} 1760 -240 0 0 {name=p4 lab=hold}
C {devices/ipin.sym} -100 130 0 0 {name=p5 lab=phs}
C {devices/ipin.sym} -100 150 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -100 170 0 0 {name=p7 lab=nbias}
C {devices/opin.sym} 1620 100 0 0 {name=p8 lab=open}

T {SAMPLE SWITCH} 400 -560 0 0 0.3 0.3 {}
T {M1: sample NMOS, adds conductance at the low end} 300 -500 0 0 0.2 0.2 {}
T {M2: sample PMOS, 4.2 kohm at hold 0.98 V on ss_cold, small against injection} 300 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=M1 L=0.15 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 1 {name=M2 L=0.35 W=3.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l2 lab=vdd}
N 0 -360 520 -360 {}
N 520 -360 780 -360 {}
N 520 -330 520 -360 {}
N 780 -330 780 -360 {}
N 520 -270 520 -240 {}
N 780 -270 780 -240 {}
N 520 -240 780 -240 {}
N 780 -240 1760 -240 {}

T {CHARGE CANCELLATION} 960 -560 0 0 0.3 0.3 {}
T {M3: gated by gn, takes back the M2 charge that reaches hold, width set in simulation} 960 -500 0 0 0.2 0.2 {}
T {M4: gated by gp, cancels M1 charge and gn feedthrough, width set in simulation} 960 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M3 L=0.35 W=1.6 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -300 0 0 {name=M4 L=0.15 W=1.0 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=l4 lab=vss}
N 1020 -270 1020 -240 {}
N 1020 -330 1020 -350 {}
N 1020 -350 1060 -350 {}
N 1060 -350 1060 -240 {}
N 1260 -270 1260 -240 {}
N 1260 -330 1260 -350 {}
N 1260 -350 1300 -350 {}
N 1300 -350 1300 -240 {}

T {C1, C2: Ch unit, 0.5 pF
at tt, top plate on hold} 1400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -180 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -150 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -180 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l6 lab=vss}
N 1400 -240 1400 -210 {}
N 1520 -240 1520 -210 {}

T {DRIVER} 0 0 0 0 0.3 0.3 {}
C {phase_driver.sym} 200 150 0 0 {name=xdrv}
C {devices/lab_pin.sym} 200 80 3 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 200 220 1 0 {name=l9 lab=vss}
C {devices/lab_wire.sym} 460 -160 0 0 {name=l10 lab=gn}
C {devices/lab_wire.sym} 840 -120 0 0 {name=l11 lab=gp}
N -100 130 100 130 {}
N -100 150 100 150 {}
N -100 170 100 170 {}
N 300 130 460 130 {}
N 460 130 460 -300 {}
N 460 -300 480 -300 {}
N 460 -160 960 -160 {}
N 960 -160 960 -300 {}
N 960 -300 980 -300 {}
N 300 150 1200 150 {}
N 840 150 840 -300 {}
N 840 -300 820 -300 {}
N 840 -120 1200 -120 {}
N 1200 -120 1200 -300 {}
N 1200 -300 1220 -300 {}


T {OPEN DETECTOR} 1200 -60 0 0 0.3 0.3 {}
T {open rises once gp is near vdd, when gn is at vss as well; on the extracted cell the clamp
closes 1.6 ns (ff_hot) to 3.1 ns (ss_cold) after the sample switch is open, 4.0 ns to 7.4 ns after ts.
gn carries no detector load.} 1200 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 40 0 0 {name=M6 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {long against leakage,
off in power-down} 1270 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 10 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1260 40 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 160 0 0 {name=M7 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {small, so gp keeps its edge} 1290 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 160 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 280 0 0 {name=M8 L=3 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {weak foot, puts the trip point high;
its length sets the gap against the reclose time} 1290 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1260 310 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l20 lab=vdd}
C {devices/lab_wire.sym} 1260 100 0 0 {name=l21 lab=trip}
C {devices/lab_wire.sym} 1260 250 0 0 {name=l22 lab=foot}
N 1220 40 1200 40 {}
N 1200 40 1200 160 {}
N 1200 160 1220 160 {}
N 1260 70 1260 130 {}
N 1260 190 1260 250 {}

C {sky130_fd_pr/pfet_01v8.sym} 1480 40 0 0 {name=M13 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {drives the clamp NOR} 1510 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 10 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1500 40 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 160 0 0 {name=M14 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {long against leakage,
off in power-down} 1530 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 160 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1500 190 0 1 {name=l36 lab=vss}
N 1260 100 1440 100 {}
N 1460 40 1440 40 {}
N 1440 40 1440 160 {}
N 1440 160 1460 160 {}
N 1500 70 1500 130 {}
N 1500 100 1620 100 {}
