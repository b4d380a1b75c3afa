v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -340 0 0 {name=p1 lab=out}
C {devices/iopin.sym} 200 -60 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} 0 220 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -160 260 0 0 {name=p4 lab=vss}
T {Rf and Rg are two series units each, as drawn, because every unit's
contact heads add about 280 ohm that one merged resistor would not carry} 60 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_1p41.sym} 0 -260 0 0 {name=R1 L=4.2 model=res_high_po_1p41 spiceprefix=X}
T {Rf unit, 1.25 k with its heads at tt} 15 -224 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -140 0 0 {name=R2 L=4.2 model=res_high_po_1p41 spiceprefix=X}
T {Rf unit} 15 -104 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R3 L=4.2 model=res_high_po_1p41 spiceprefix=X}
T {Rg unit, gain 2} 15 36 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 120 0 0 {name=R4 L=4.2 model=res_high_po_1p41 spiceprefix=X}
T {Rg unit} 15 156 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 0 -200 0 0 {name=l1 lab=rf_mid}
C {devices/lab_wire.sym} 0 60 0 0 {name=l2 lab=rg_mid}
N 0 -340 0 -290 {}
N 0 -230 0 -170 {}
N 0 -110 0 -30 {}
N 0 -60 200 -60 {}
N 0 30 0 90 {}
N 0 150 0 220 {}
N -20 -260 -60 -260 {}
N -20 -140 -60 -140 {}
N -20 0 -60 0 {}
N -20 120 -60 120 {}
N -60 -260 -60 260 {}
N -60 260 -160 260 {}
