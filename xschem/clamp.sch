v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -140 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 300 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=pre}
C {devices/iopin.sym} 2000 -460 0 0 {name=p4 lab=x}
C {devices/iopin.sym} 1650 -180 0 0 {name=p5 lab=vclamp}
C {devices/ipin.sym} -200 -60 0 0 {name=p6 lab=phc}
C {devices/ipin.sym} -200 40 0 0 {name=p7 lab=sample_open}
C {devices/ipin.sym} 900 80 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} 900 120 0 0 {name=p9 lab=nbias}
N -200 -140 1200 -140 {}
N -200 300 1200 300 {}

T {CLAMP CAPACITOR} 0 -560 0 0 0.3 0.3 {}
T {C1..C8: Cc unit, 0.5 pF at tt, top plate on x} 0 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -400 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -400 0 0 {name=C3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -400 0 0 {name=C4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -400 0 0 {name=C5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=C6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -400 0 0 {name=C7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -400 0 0 {name=C8 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
N 0 -460 2000 -460 {}
N -200 -340 1120 -340 {}
N 0 -430 0 -460 {}
N 160 -430 160 -460 {}
N 320 -430 320 -460 {}
N 480 -430 480 -460 {}
N 640 -430 640 -460 {}
N 800 -430 800 -460 {}
N 960 -430 960 -460 {}
N 1120 -430 1120 -460 {}
N 0 -370 0 -340 {}
N 160 -370 160 -340 {}
N 320 -370 320 -340 {}
N 480 -370 480 -340 {}
N 640 -370 640 -340 {}
N 800 -370 800 -340 {}
N 960 -370 960 -340 {}
N 1120 -370 1120 -340 {}

T {CLAMP SWITCH} 1440 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -280 0 0 {name=M1 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {clamp NMOS, little
overdrive near vclamp} 1530 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -280 0 1 {name=M2 L=0.35 W=30 nf=6 model=pfet_01v8_lvt spiceprefix=X}
T {clamp PMOS, 240 ohm at
x 1.30 V on ss_cold} 1890 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -280 0 0 {name=l2 lab=vdd}
C {devices/lab_wire.sym} 1440 -20 0 0 {name=l3 lab=gn}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -230 0 1 {name=M9 L=0.75 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
T {gate load, gn as in
the sample pair} 1220 -190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1360 -260 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1360 -230 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1360 -200 0 0 {name=l22 lab=vss}
N 1400 -230 1440 -230 {}
C {devices/lab_wire.sym} 1860 0 0 0 {name=l4 lab=gp}
N 1650 -460 1650 -340 {}
N 1520 -340 1780 -340 {}
N 1520 -310 1520 -340 {}
N 1780 -310 1780 -340 {}
N 1520 -250 1520 -220 {}
N 1780 -250 1780 -220 {}
N 1520 -220 1650 -220 {}
N 1650 -220 1780 -220 {}
N 1650 -220 1650 -180 {}
N 1300 -20 1440 -20 {}
N 1440 -20 1440 -280 {}
N 1440 -280 1480 -280 {}
N 1300 0 1860 0 {}
N 1860 0 1860 -280 {}
N 1860 -280 1820 -280 {}


T {CLAMP PHASE} -40 -240 0 0 0.3 0.3 {}
T {The clamp closes again once the sample switch is open,
so x cannot follow the next reset above vdd.
sample_open is high in power-down, so phc toggles no internal node.} -40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M3 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {on the vdd side, so mid stays
near vdd in power-down} 30 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=M4 L=0.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {long against leakage,
off in power-down} 30 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 40 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {NOR, phc} 30 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=phc}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {NOR, sample open} 310 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 200 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 260 200 0 0 {name=l11 lab=sample_open}
C {devices/lab_wire.sym} 20 -30 0 0 {name=l12 lab=mid}
C {devices/lab_wire.sym} 300 130 0 0 {name=l13 lab=request}
N 20 -90 20 -140 {}
N -200 -60 -20 -60 {}
N -200 40 -20 40 {}
N 20 -30 20 10 {}
N 20 70 20 170 {}
N 20 130 300 130 {}
N 300 130 300 170 {}
N 20 230 20 300 {}
N 300 230 300 300 {}

C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=M7 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {drives the driver NAND} 590 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=M8 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {fast fall at tc} 590 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 200 0 1 {name=l15 lab=vss}
C {devices/lab_wire.sym} 800 -20 0 0 {name=l16 lab=phase}
N 300 130 520 130 {}
N 540 -60 520 -60 {}
N 520 -60 520 200 {}
N 520 200 540 200 {}
N 580 -90 580 -140 {}
N 580 -30 580 170 {}
N 580 230 580 300 {}
N 580 -20 1100 -20 {}

C {phase_driver.sym} 1200 0 0 0 {name=xdrv}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l17 lab=pd}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l18 lab=nbias}
N 1200 -70 1200 -140 {}
N 1200 70 1200 300 {}
