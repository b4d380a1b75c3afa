v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=x}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=hold}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=phs}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=nbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {Ch unit, 0.5 pF at tt, top plate on hold} -80 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M1 L=0.15 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sample NMOS, adds conductance at the low end} 720 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M2 L=0.35 W=3.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {sample PMOS, 4.2 kohm at hold 0.98 V on ss_cold, small against injection} 1120 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M3 L=0.35 W=1.6 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l13 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l15 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {gated by gn, takes back the M2 charge that reaches hold, width set in simulation} 1520 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M4 L=0.15 W=1.0 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {gated by gp, cancels M1 charge and gn feedthrough, width set in simulation} -80 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=M5 L=0.35 W=20 nf=5 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 420 370 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {gate load, gp as in the clamp pair} 320 490 0 0 0.2 0.2 {}
C {phase_driver.sym} 800 400 0 0 {name=xdrv}
C {devices/lab_pin.sym} 720 370 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 390 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 410 0 0 {name=l27 sig_type=std_logic lab=phs}
C {devices/lab_pin.sym} 720 430 0 0 {name=l28 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 880 370 0 1 {name=l29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 880 390 0 1 {name=l30 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 880 410 0 1 {name=l31 sig_type=std_logic lab=gp}
C {devices/capa.sym} 1200 400 0 0 {name=Cw1 value=10f}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l32 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l33 sig_type=std_logic lab=vss}
T {Cw1: wire-load estimate until the block is drawn} 0 -200 0 0 0.25 0.25 {}
