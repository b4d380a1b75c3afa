v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/scripts/generate.py; edit the tables there} -420 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=4.2 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l_R1_P lab=out}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_R1_M lab=rf_mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_R1_B lab=vss}
T {Rf unit, 1.25 k with its heads at tt} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=R2 L=4.2 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l_R2_P lab=rf_mid}
C {devices/lab_pin.sym} 400 30 0 0 {name=l_R2_M lab=fb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_R2_B lab=vss}
T {Rf unit} 360 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=R3 L=4.2 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l_R3_P lab=fb}
C {devices/lab_pin.sym} 800 30 0 0 {name=l_R3_M lab=rg_mid}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_R3_B lab=vss}
T {Rg unit, gain 2} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 0 0 0 {name=R4 L=4.2 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l_R4_P lab=rg_mid}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l_R4_M lab=vref}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_R4_B lab=vss}
T {Rg unit} 1160 75 0 0 0.2 0.2 {}
