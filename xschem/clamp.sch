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
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vclamp}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=phc}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=pd}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=nbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=pre}
T {Cc unit, 0.5 pF at tt, top plate on x} -80 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 800 30 0 0 {name=l6 sig_type=std_logic lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l8 sig_type=std_logic lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l10 sig_type=std_logic lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 0 430 0 0 {name=l12 sig_type=std_logic lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 400 430 0 0 {name=l14 sig_type=std_logic lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C8 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 800 430 0 0 {name=l16 sig_type=std_logic lab=pre}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M1 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l18 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l19 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {clamp NMOS, little overdrive near vclamp} 1120 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=M2 L=0.35 W=30 nf=6 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l21 sig_type=std_logic lab=vclamp}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l22 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l23 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {clamp PMOS, 240 ohm at x 1.30 V on ss_cold} 1520 515 0 0 0.2 0.2 {}
C {phase_driver.sym} 0 800 0 0 {name=xdrv}
C {devices/lab_pin.sym} -80 770 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 790 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 810 0 0 {name=l27 sig_type=std_logic lab=phc}
C {devices/lab_pin.sym} -80 830 0 0 {name=l28 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 80 770 0 1 {name=l29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 80 790 0 1 {name=l30 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 80 810 0 1 {name=l31 sig_type=std_logic lab=gp}
C {devices/capa.sym} 400 800 0 0 {name=Cw1 value=20f}
C {devices/lab_pin.sym} 400 770 0 0 {name=l32 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 400 830 0 0 {name=l33 sig_type=std_logic lab=vss}
T {Cw1: wire-load estimate until the block is drawn} 0 -200 0 0 0.25 0.25 {}
