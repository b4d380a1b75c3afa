v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 160 -30 0 0 {name=p3 lab=pre}
C {devices/iopin.sym} 300 -120 3 0 {name=p4 lab=x}
C {devices/iopin.sym} 400 0 0 1 {name=p5 lab=hold}
C {devices/iopin.sym} 160 10 0 0 {name=p6 lab=vclamp}
C {devices/ipin.sym} -300 -30 0 0 {name=p7 lab=phc}
C {devices/ipin.sym} -400 -80 0 0 {name=p8 lab=phs}
C {devices/ipin.sym} -400 80 0 0 {name=p9 lab=pd}
C {devices/ipin.sym} -400 120 0 0 {name=p10 lab=nbias}

C {clamp.sym} 0 0 0 0 {name=xclamp}
C {devices/lab_pin.sym} 0 -80 3 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 80 1 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -100 10 0 0 {name=l3 lab=pd}
C {devices/lab_pin.sym} -100 30 0 0 {name=l4 lab=nbias}
N -300 -30 -100 -30 {}
N 100 -30 160 -30 {}
N 100 10 160 10 {}
N 100 -10 300 -10 {}
N 300 -10 300 -20 {}
N 300 -20 500 -20 {}
N 300 -20 300 -120 {}

C {sample.sym} 600 0 0 1 {name=xsample}
C {devices/lab_pin.sym} 600 -70 3 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 600 70 1 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 700 -20 0 1 {name=l7 lab=phs}
C {devices/lab_pin.sym} 700 0 0 1 {name=l8 lab=pd}
C {devices/lab_pin.sym} 700 20 0 1 {name=l9 lab=nbias}
C {devices/lab_wire.sym} -200 200 0 0 {name=l10 lab=sample_open}
N 500 0 400 0 {}
N 500 20 460 20 {}
N 460 20 460 200 {}
N 460 200 -200 200 {}
N -200 200 -200 -10 {}
N -200 -10 -100 -10 {}
