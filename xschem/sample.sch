v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/scripts/generate.py; edit the tables there} -420 -400 0 0 0.3 0.3 {}
T {Cw1: wire-load estimate until the block is drawn} -420 -340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=x}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=hold}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=phs}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=nbias}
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
C {devices/capa.sym} 800 400 0 0 {name=Cw1 value=10f}
C {devices/lab_pin.sym} 800 370 0 0 {name=l_Cw1_p lab=hold}
C {devices/lab_pin.sym} 800 430 0 0 {name=l_Cw1_m lab=vss}
