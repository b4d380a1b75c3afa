v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1560 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1560 300 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1560 -50 0 0 {name=p3 lab=pd}
C {devices/opin.sym} 1240 -20 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} 1920 -60 0 0 {name=p5 lab=pbias}
N -1560 -260 1860 -260 {}
N -1560 300 1420 300 {}

T {POWER-DOWN INVERTER} -1500 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1440 -150 0 0 {name=M9 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {pd inverter, L=0.5 cuts leakage} -1410 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1420 -150 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1440 50 0 0 {name=M10 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
T {pd inverter} -1410 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1420 50 0 1 {name=l2 lab=vss}
N -1420 -180 -1420 -260 {}
N -1420 80 -1420 300 {}
N -1560 -50 -1480 -50 {}
N -1460 -150 -1480 -150 {}
N -1480 -150 -1480 50 {}
N -1480 50 -1460 50 {}
N -1420 -120 -1420 20 {}
N -1420 -50 -1360 -50 {}
N -1360 -50 -1360 -220 {}
N -1360 -220 1620 -220 {}
C {devices/lab_wire.sym} -1360 -220 0 0 {name=l3 lab=pdb}

T {START-UP} -1200 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1160 -150 0 0 {name=M15 L=7.9 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, under 1 uA} -1130 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1140 -150 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1160 50 0 0 {name=M16 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {holds su low in power-down} -1130 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -1140 50 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -920 50 0 0 {name=M17 L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
T {unit copy, releases su} -890 80 0 0 0.2 0.2 {}
T {once the core runs} -890 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -900 50 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -680 50 0 0 {name=M18 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {pulls pg down while su is high} -650 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -660 50 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -1220 -50 0 0 {name=l8 lab=pd}
C {devices/lab_wire.sym} -900 -20 0 0 {name=l9 lab=su}
N -1140 -180 -1140 -260 {}
N -1140 80 -1140 300 {}
N -900 80 -900 300 {}
N -660 80 -660 300 {}
N -1180 -150 -1200 -150 {}
N -1200 -150 -1200 50 {}
N -1200 50 -1180 50 {}
N -1220 -50 -1200 -50 {}
N -1140 -120 -1140 20 {}
N -900 20 -900 -20 {}
N -900 -20 -1140 -20 {}
N -940 50 -960 50 {}
N -960 50 -960 160 {}
N -960 160 120 160 {}
N -700 50 -720 50 {}
N -720 50 -720 -20 {}
N -720 -20 -900 -20 {}
N -660 20 -660 -80 {}
N -660 -80 260 -80 {}

T {POWER-DOWN} -460 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 50 0 0 {name=M12 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {ng to vss in power-down} -390 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -440 50 0 0 {name=l10 lab=pd}
C {devices/lab_pin.sym} -400 50 0 1 {name=l11 lab=vss}
N -400 80 -400 300 {}
N -400 20 -400 -20 {}
N -400 -20 -20 -20 {}

T {CORE} -60 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 1 {name=M3 L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
T {10 uA, L=4 for matching} -30 -120 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 -150 0 0 {name=M4 L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
T {10 uA diode, L=4 for matching} 270 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 -150 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 1 {name=M1 L=4 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
T {10 uA diode, gm = 1/R1} -30 80 0 1 0.2 0.2 {}
C {devices/lab_pin.sym} -20 50 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 50 0 0 {name=M2 L=4 W=32 nf=4 model=nfet_01v8 spiceprefix=X}
T {K = 4 units, so gm of M1 is 1/R1} 270 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 50 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 260 200 0 0 {name=R1 L=36 model=res_high_po_1p41 spiceprefix=X}
T {sets the 10 uA unit at tt} 280 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 200 0 0 {name=l16 lab=vss}
C {devices/lab_wire.sym} 80 0 0 0 {name=l17 lab=ng}
C {devices/lab_wire.sym} 120 -60 0 0 {name=l18 lab=pg}
C {devices/lab_wire.sym} 260 170 0 0 {name=l19 lab=nr}
N -20 -180 -20 -260 {}
N 260 -180 260 -260 {}
N 20 -150 220 -150 {}
N 120 -150 120 -60 {}
N 120 -60 260 -60 {}
N 260 -120 260 20 {}
N -20 -120 -20 20 {}
N 20 50 220 50 {}
N -20 0 80 0 {}
N 80 0 80 50 {}
N -20 80 -20 300 {}
N 260 80 260 170 {}
N 260 230 260 300 {}
N 120 50 120 160 {}
N 120 160 1360 160 {}

C {sky130_fd_pr/pfet_01v8.sym} 480 -150 0 0 {name=M11 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
T {pg to vdd in power-down} 510 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l20 lab=vdd}
N 500 -180 500 -260 {}
N 500 -120 500 -60 {}
N 460 -150 460 -220 {}

T {OUTPUT BRANCHES} 680 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -150 0 0 {name=M5 L=4 W=40 nf=2 model=pfet_01v8 spiceprefix=X}
T {twice M4, feeds the nbias diode} 750 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 -150 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 50 0 0 {name=M6 L=1 W=4 nf=2 model=nfet_01v8 spiceprefix=X}
T {nbias diode, 2 units, 20 uA} 750 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 50 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 50 0 0 {name=M14 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {nbias to vss in power-down} 990 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 940 50 0 0 {name=l23 lab=pd}
C {devices/lab_pin.sym} 980 50 0 1 {name=l24 lab=vss}
N 260 -60 680 -60 {}
N 680 -60 680 -150 {}
N 680 -150 700 -150 {}
N 740 -180 740 -260 {}
N 740 -120 740 20 {}
N 700 50 680 50 {}
N 680 50 680 0 {}
N 680 0 740 0 {}
N 740 80 740 300 {}
N 980 20 980 -20 {}
N 980 -20 740 -20 {}
N 980 80 980 300 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=M8 L=1 W=10 nf=2 model=pfet_01v8 spiceprefix=X}
T {pbias diode, 2 units, 20 uA} 1430 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=M7 L=4 W=16 nf=2 model=nfet_01v8 spiceprefix=X}
T {twice M1, drains the pbias diode} 1430 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -150 0 0 {name=M13 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
T {pbias to vdd in power-down} 1670 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 -150 0 1 {name=l27 lab=vdd}
N 1360 160 1360 50 {}
N 1360 50 1380 50 {}
N 1420 -180 1420 -260 {}
N 1420 -120 1420 20 {}
N 1380 -150 1360 -150 {}
N 1360 -150 1360 -100 {}
N 1360 -100 1420 -100 {}
N 1420 80 1420 300 {}
N 1660 -180 1660 -260 {}
N 1660 -120 1660 -60 {}
N 1660 -60 1420 -60 {}
N 1620 -150 1620 -220 {}

T {Cw1, Cw2 are wire-load estimates until the block is drawn} 1100 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1180 60 0 0 {name=Cw1 value=50f}
C {devices/capa.sym} 1860 -130 2 0 {name=Cw2 value=50f}
N 980 -20 1240 -20 {}
N 1180 -20 1180 30 {}
N 1180 90 1180 300 {}
N 1660 -60 1920 -60 {}
N 1860 -60 1860 -100 {}
N 1860 -160 1860 -260 {}
