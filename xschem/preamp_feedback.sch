v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -180 0 0 {name=p1 lab=out}
C {devices/iopin.sym} 200 0 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} 0 200 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -160 240 0 0 {name=p4 lab=vss}

C {sky130_fd_pr/res_high_po_1p41.sym} 0 -100 0 0 {name=R1 L=9.7 model=res_high_po_1p41 spiceprefix=X}
T {Rf 2.5 k} 15 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 100 0 0 {name=R2 L=9.7 model=res_high_po_1p41 spiceprefix=X}
T {Rg 2.5 k, gain 2} 15 136 0 0 0.2 0.2 {}
N 0 -180 0 -130 {}
N 0 -70 0 70 {}
N 0 0 200 0 {}
N 0 130 0 200 {}
N -20 -100 -60 -100 {}
N -60 -100 -60 240 {}
N -60 100 -20 100 {}
N -60 240 -160 240 {}
