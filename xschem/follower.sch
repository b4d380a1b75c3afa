v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -220 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 240 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -160 -80 0 0 {name=p3 lab=hold}
C {devices/opin.sym} 640 0 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -160 100 0 0 {name=p5 lab=nbias}
N -160 -220 520 -220 {}
N -160 240 440 240 {}

T {FOLLOWER} -160 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=M1 L=0.5 W=400 nf=40 model=nfet_01v8_lvt spiceprefix=X}
T {W=400 for gm and matching,
body on source in its own p-well} 30 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l1 lab=out}
N -160 -80 -20 -80 {}
N 20 -110 20 -220 {}
N 20 -50 20 70 {}
N 20 0 640 0 {}

C {sky130_fd_pr/diode.sym} 300 -120 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=800 perim=140 spiceprefix=X spice_ignore=true}
T {p-well to deep n-well under M1,
about 56 x 14 um, 0.25 pF} 320 -100 0 0 0.2 0.2 {}
T {D1 is left out of the netlist. The kit's pw2dn model with its series resistance injects about 10 uA
into out in ngspice 45 and makes out ripple by millivolts in a transient. Cwell stands in for its
junction capacitance at about 1 V of reverse bias.} -160 -400 0 0 0.2 0.2 {}
N 300 -150 300 -220 {}
N 300 -90 300 0 {}

T {SINK} -160 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=1 W=60 nf=30 model=nfet_01v8 spiceprefix=X}
T {30 units from nbias, 300 uA, L=1 for output
resistance, nf=30 so every finger is a W=2 L=1 unit} 30 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 lab=vss}
N -160 100 -20 100 {}
N 20 130 20 240 {}

T {Cw1 and Cwell are estimates
until the block is drawn} 540 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 -120 2 0 {name=Cwell value=0.25p}
C {devices/capa.sym} 440 120 0 0 {name=Cw1 value=30f}
N 520 -150 520 -220 {}
N 520 -90 520 0 {}
N 440 0 440 90 {}
N 440 150 440 240 {}
