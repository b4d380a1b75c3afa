v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=hold}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=nbias}
T {FOLLOWER} -100 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 L=0.5 W=400 nf=40 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l_M1_D lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_M1_G lab=hold}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l_M1_S lab=out}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l_M1_B lab=out}
T {W=400 for gm and matching, body on source in its own p-well} -40 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 400 -100 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=800 perim=140 spiceprefix=X spice_ignore=true}
C {devices/lab_pin.sym} 400 -70 2 0 {name=l_D1_d0 lab=out}
C {devices/lab_pin.sym} 400 -130 2 0 {name=l_D1_d1 lab=vdd}
T {p-well to deep n-well under M1, about 56 x 14 um, 0.25 pF} 360 -55 0 0 0.2 0.2 {}
T {D1 is left out of the netlist. The kit's pw2dn model with its series resistance injects about 10 uA into out in ngspice 45 and makes out ripple by millivolts in a transient.} 400 0 0 0 0.2 0.2 {}
T {SINK} -100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=1 W=60 nf=30 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 2 0 {name=l_M2_D lab=out}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_M2_G lab=nbias}
C {devices/lab_pin.sym} 20 230 2 0 {name=l_M2_S lab=vss}
C {devices/lab_pin.sym} 20 200 2 0 {name=l_M2_B lab=vss}
T {30 units from nbias, 300 uA. L=1 for output resistance, nf=30 so every finger is a W=2 L=1 unit} -40 245 0 0 0.2 0.2 {}
T {Cw1 is a wire-load estimate until the block is drawn} 400 130 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 250 0 0 {name=Cw1 value=30f}
C {devices/lab_pin.sym} 400 220 2 0 {name=l_Cw1_p lab=out}
C {devices/lab_pin.sym} 400 280 2 0 {name=l_Cw1_m lab=vss}
