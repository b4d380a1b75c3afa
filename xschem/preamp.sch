v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -20 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 200 0 1 {name=p5 lab=fb}
C {devices/ipin.sym} -400 280 0 0 {name=p6 lab=vref}
C {devices/opin.sym} 460 -40 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -400 0 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} -400 20 0 0 {name=p9 lab=nbias}
C {devices/ipin.sym} -400 40 0 0 {name=p10 lab=pbias}

C {preamp_ota.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -90 3 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 90 1 0 {name=l2 lab=vss}
N -400 -40 -100 -40 {}
N -400 -20 -100 -20 {}
N -400 0 -100 0 {}
N -400 20 -100 20 {}
N -400 40 -100 40 {}
N 100 -40 460 -40 {}

T {fb and inn are joined one level up,
so a testbench can break the loop at the pins} -380 140 0 0 0.2 0.2 {}
C {preamp_feedback.sym} 300 200 0 1 {name=x2}
C {devices/lab_pin.sym} 300 270 1 0 {name=l6 lab=vss}
N 160 -40 160 180 {}
N 160 180 200 180 {}
N 200 200 -400 200 {}
N 200 220 180 220 {}
N 180 220 180 280 {}
N 180 280 -400 280 {}
