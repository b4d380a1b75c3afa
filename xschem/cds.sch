v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=pre}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=x}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=hold}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vclamp}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=phc}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=phs}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=pd}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=nbias}
C {clamp.sym} 0 0 0 0 {name=xclamp}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 10 0 0 {name=l3 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -80 30 0 0 {name=l4 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l5 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l6 sig_type=std_logic lab=phc}
C {devices/lab_pin.sym} 80 10 0 1 {name=l7 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 80 30 0 1 {name=l8 sig_type=std_logic lab=nbias}
C {sample.sym} 400 0 0 0 {name=xsample}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 10 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 30 0 0 {name=l12 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l13 sig_type=std_logic lab=phs}
C {devices/lab_pin.sym} 480 -10 0 1 {name=l14 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 480 10 0 1 {name=l15 sig_type=std_logic lab=nbias}
