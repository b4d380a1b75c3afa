v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -400 -80 0 0 {name=p_vref lab=vref}
C {devices/opin.sym} -400 -40 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -400 0 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -400 40 0 0 {name=p_nbias lab=nbias}
C {devices/ipin.sym} -400 80 0 0 {name=p_pbias lab=pbias}
C {preamp_ota.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l_x1_inp lab=inp}
C {devices/lab_pin.sym} -80 -80 0 0 {name=l_x1_inn lab=fb}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l_x1_pd lab=pd}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l_x1_nbias lab=nbias}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l_x1_pbias lab=pbias}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l_x1_out lab=out}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l_x1_vdd lab=vdd}
C {devices/lab_pin.sym} 0 120 0 0 {name=l_x1_vss lab=vss}
C {preamp_feedback.sym} 400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l_x2_fb lab=fb}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l_x2_vref lab=vref}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l_x2_out lab=out}
C {devices/lab_pin.sym} 400 60 0 0 {name=l_x2_vss lab=vss}
