v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/scripts/generate.py; edit the tables there} -420 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=fb}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vref}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=nbias}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=pbias}
C {preamp_ota.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l_x1_vdd lab=vdd}
C {devices/lab_pin.sym} 0 90 0 0 {name=l_x1_vss lab=vss}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l_x1_inp lab=inp}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l_x1_inn lab=inn}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l_x1_out lab=out}
C {devices/lab_pin.sym} -100 0 0 0 {name=l_x1_pd lab=pd}
C {devices/lab_pin.sym} -100 20 0 0 {name=l_x1_nbias lab=nbias}
C {devices/lab_pin.sym} -100 40 0 0 {name=l_x1_pbias lab=pbias}
C {preamp_feedback.sym} 400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l_x2_out lab=out}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_x2_fb lab=fb}
C {devices/lab_pin.sym} 500 20 0 1 {name=l_x2_vref lab=vref}
C {devices/lab_pin.sym} 400 70 0 0 {name=l_x2_vss lab=vss}
