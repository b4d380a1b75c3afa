v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -400 -160 0 0 {name=p_fb lab=fb}
C {devices/iopin.sym} -400 -120 0 0 {name=p_vref lab=vref}
C {devices/iopin.sym} -400 -80 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=9.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0P lab=out}
C {devices/lab_pin.sym} 0 30 0 0 {name=l0M lab=fb}
C {devices/lab_pin.sym} -20 0 2 0 {name=l0B lab=vss}
T {Rf 2.5 k} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 0 0 0 {name=R2 L=9.7 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1P lab=fb}
C {devices/lab_pin.sym} 300 30 0 0 {name=l1M lab=vref}
C {devices/lab_pin.sym} 280 0 2 0 {name=l1B lab=vss}
T {Rg 2.5 k, gain 2} 340 40 0 0 0.2 0.2 {}
