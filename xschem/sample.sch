v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/scripts/generate.py; edit the tables there} -420 -400 0 0 0.3 0.3 {}
T {open rises a few ns after gp reaches vdd, when gn is at vss as well; gn carries no detector load} -420 -340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=x}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=hold}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=phs}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=nbias}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=open}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l_C1_c0 lab=hold}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_C1_c1 lab=vss}
T {Ch unit, 0.5 pF at tt, top plate on hold} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l_C2_c0 lab=hold}
C {devices/lab_pin.sym} 400 30 0 0 {name=l_C2_c1 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M1 L=0.15 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_M1_D lab=x}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_M1_G lab=gn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_M1_S lab=hold}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_M1_B lab=vss}
T {sample NMOS, adds conductance at the low end} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M2 L=0.35 W=3.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_M2_D lab=hold}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_M2_G lab=gp}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_M2_S lab=x}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_M2_B lab=vdd}
T {sample PMOS, 4.2 kohm at hold 0.98 V on ss_cold, small against injection} 1160 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M3 L=0.35 W=1.6 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l_M3_D lab=hold}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_M3_G lab=gn}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l_M3_S lab=hold}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l_M3_B lab=vdd}
T {gated by gn, takes back the M2 charge that reaches hold, width set in simulation} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M4 L=0.15 W=1.0 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l_M4_D lab=hold}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l_M4_G lab=gp}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l_M4_S lab=hold}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l_M4_B lab=vss}
T {gated by gp, cancels M1 charge and gn feedthrough, width set in simulation} 1960 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M5 L=0.35 W=20 nf=5 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_M5_D lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_M5_G lab=gp}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_M5_S lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_M5_B lab=vdd}
T {gate load, gp as in the clamp pair} -40 450 0 0 0.2 0.2 {}
C {phase_driver.sym} 400 400 0 0 {name=xdrv}
C {devices/lab_pin.sym} 400 330 0 0 {name=l_xdrv_vdd lab=vdd}
C {devices/lab_pin.sym} 400 470 0 0 {name=l_xdrv_vss lab=vss}
C {devices/lab_pin.sym} 300 380 0 0 {name=l_xdrv_ph lab=phs}
C {devices/lab_pin.sym} 300 400 0 0 {name=l_xdrv_pd lab=pd}
C {devices/lab_pin.sym} 300 420 0 0 {name=l_xdrv_nbias lab=nbias}
C {devices/lab_pin.sym} 500 380 0 1 {name=l_xdrv_gn lab=gn}
C {devices/lab_pin.sym} 500 400 0 1 {name=l_xdrv_gp lab=gp}
T {OPEN DETECTOR AND NON-OVERLAP DELAY} -100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M6 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_M6_D lab=trip}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_M6_G lab=gp}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_M6_S lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_M6_B lab=vdd}
T {long against leakage, off in power-down} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M7 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l_M7_D lab=trip}
C {devices/lab_pin.sym} 380 800 0 0 {name=l_M7_G lab=gp}
C {devices/lab_pin.sym} 420 830 0 1 {name=l_M7_S lab=foot}
C {devices/lab_pin.sym} 420 800 0 1 {name=l_M7_B lab=vss}
T {small, so gp keeps its edge} 360 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M8 L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l_M8_D lab=foot}
C {devices/lab_pin.sym} 780 800 0 0 {name=l_M8_G lab=vdd}
C {devices/lab_pin.sym} 820 830 0 1 {name=l_M8_S lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l_M8_B lab=vss}
T {weak foot, puts the trip point well above vdd/2} 760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M9 L=2 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l_M9_D lab=delay1}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l_M9_G lab=trip}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l_M9_S lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l_M9_B lab=vdd}
T {delay, long} 1160 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M10 L=2 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l_M10_D lab=delay1}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l_M10_G lab=trip}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l_M10_S lab=vss}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l_M10_B lab=vss}
T {delay, long, off in power-down} 1560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=M11 L=2 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l_M11_D lab=delay2}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l_M11_G lab=delay1}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l_M11_S lab=vdd}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l_M11_B lab=vdd}
T {delay, long, off in power-down} 1960 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M12 L=2 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l_M12_D lab=delay2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l_M12_G lab=delay1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l_M12_S lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l_M12_B lab=vss}
T {delay, long} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M13 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l_M13_D lab=open}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l_M13_G lab=delay2}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l_M13_S lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l_M13_B lab=vdd}
T {drives the clamp NOR} 360 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M14 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l_M14_D lab=open}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l_M14_G lab=delay2}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l_M14_S lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l_M14_B lab=vss}
T {long against leakage, off in power-down} 760 1250 0 0 0.2 0.2 {}
