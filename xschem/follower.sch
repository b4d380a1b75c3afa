v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/scripts/generate.py; edit the tables there} -420 -400 0 0 0.3 0.3 {}
T {D1 is left out of the netlist. The kit's pw2dn model with its series resistance injects about 10 uA into out in ngspice 45 and makes out ripple by millivolts in a transient. Cwell stands in for its junction capacitance at about 1 V of reverse bias.} -420 -340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=hold}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=nbias}
T {FOLLOWER} -100 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=400 nf=40 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_D lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_G lab=hold}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_S lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_B lab=out}
T {W=400 for gm and matching, body on source in its own p-well} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 400 0 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=800 perim=140 spiceprefix=X spice_ignore=true}
C {devices/lab_pin.sym} 400 30 0 0 {name=l_D1_d0 lab=out}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l_D1_d1 lab=vdd}
T {p-well to deep n-well under M1, about 56 x 14 um, 0.25 pF} 360 75 0 0 0.2 0.2 {}
T {SINK} -100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2 L=1 W=60 nf=30 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_M2_D lab=out}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_M2_G lab=nbias}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_M2_S lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_M2_B lab=vss}
T {30 units from nbias, 300 uA. L=1 for output resistance, nf=30 so every finger is a W=2 L=1 unit} -40 450 0 0 0.2 0.2 {}
T {Cw1 and Cwell are estimates until the block is drawn} -100 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=Cw1 value=30f}
C {devices/lab_pin.sym} 0 770 0 0 {name=l_Cw1_p lab=out}
C {devices/lab_pin.sym} 0 830 0 0 {name=l_Cw1_m lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=Cwell value=0.25p}
C {devices/lab_pin.sym} 400 770 0 0 {name=l_Cwell_p lab=out}
C {devices/lab_pin.sym} 400 830 0 0 {name=l_Cwell_m lab=vdd}
