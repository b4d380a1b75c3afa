v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/scripts/generate.py; edit the tables there} -420 -400 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 0 -80 0 0 {name=l_xclamp_vdd lab=vdd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l_xclamp_vss lab=vss}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l_xclamp_pre lab=pre}
C {devices/lab_pin.sym} 100 -10 0 1 {name=l_xclamp_x lab=x}
C {devices/lab_pin.sym} 100 10 0 1 {name=l_xclamp_vclamp lab=vclamp}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l_xclamp_phc lab=phc}
C {devices/lab_pin.sym} -100 -10 0 0 {name=l_xclamp_sample_open lab=sample_open}
C {devices/lab_pin.sym} -100 10 0 0 {name=l_xclamp_pd lab=pd}
C {devices/lab_pin.sym} -100 30 0 0 {name=l_xclamp_nbias lab=nbias}
C {sample.sym} 400 0 0 0 {name=xsample}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l_xsample_vdd lab=vdd}
C {devices/lab_pin.sym} 400 70 0 0 {name=l_xsample_vss lab=vss}
C {devices/lab_pin.sym} 500 -20 0 1 {name=l_xsample_x lab=x}
C {devices/lab_pin.sym} 500 0 0 1 {name=l_xsample_hold lab=hold}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l_xsample_phs lab=phs}
C {devices/lab_pin.sym} 300 0 0 0 {name=l_xsample_pd lab=pd}
C {devices/lab_pin.sym} 300 20 0 0 {name=l_xsample_nbias lab=nbias}
C {devices/lab_pin.sym} 500 20 0 1 {name=l_xsample_open lab=sample_open}
