v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/scripts/generate.py; edit the tables there} -420 -400 0 0 0.3 0.3 {}
T {The clamp closes again once the sample switch is open, so x cannot follow the next reset above vdd} -420 -340 0 0 0.2 0.2 {}
T {sample_open is high in power-down, so phc toggles no internal node} -420 -300 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=pre}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=x}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vclamp}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=phc}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=sample_open}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=pd}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=nbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l_C1_c0 lab=x}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_C1_c1 lab=pre}
T {Cc unit, 0.5 pF at tt, top plate on x} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l_C2_c0 lab=x}
C {devices/lab_pin.sym} 400 30 0 0 {name=l_C2_c1 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l_C3_c0 lab=x}
C {devices/lab_pin.sym} 800 30 0 0 {name=l_C3_c1 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l_C4_c0 lab=x}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l_C4_c1 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l_C5_c0 lab=x}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l_C5_c1 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l_C6_c0 lab=x}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l_C6_c1 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l_C7_c0 lab=x}
C {devices/lab_pin.sym} 0 430 0 0 {name=l_C7_c1 lab=pre}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C8 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l_C8_c0 lab=x}
C {devices/lab_pin.sym} 400 430 0 0 {name=l_C8_c1 lab=pre}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=M1 L=0.15 W=6 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l_M1_D lab=x}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_M1_G lab=gn}
C {devices/lab_pin.sym} 820 430 0 1 {name=l_M1_S lab=vclamp}
C {devices/lab_pin.sym} 820 400 0 1 {name=l_M1_B lab=vss}
T {clamp NMOS, little overdrive near vclamp} 760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M2 L=0.35 W=30 nf=6 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l_M2_D lab=vclamp}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_M2_G lab=gp}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l_M2_S lab=x}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l_M2_B lab=vdd}
T {clamp PMOS, 240 ohm at x 1.30 V on ss_cold} 1160 475 0 0 0.2 0.2 {}
T {CLAMP PHASE} -100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M3 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_M3_D lab=mid}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_M3_G lab=phc}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_M3_S lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_M3_B lab=vdd}
T {on the vdd side, so mid stays near vdd in power-down} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M4 L=0.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 1 {name=l_M4_D lab=request}
C {devices/lab_pin.sym} 380 800 0 0 {name=l_M4_G lab=sample_open}
C {devices/lab_pin.sym} 420 770 0 1 {name=l_M4_S lab=mid}
C {devices/lab_pin.sym} 420 800 0 1 {name=l_M4_B lab=vdd}
T {long against leakage, off in power-down} 360 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M5 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l_M5_D lab=request}
C {devices/lab_pin.sym} 780 800 0 0 {name=l_M5_G lab=phc}
C {devices/lab_pin.sym} 820 830 0 1 {name=l_M5_S lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l_M5_B lab=vss}
T {NOR, phc} 760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M6 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l_M6_D lab=request}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l_M6_G lab=sample_open}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l_M6_S lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l_M6_B lab=vss}
T {NOR, sample open} 1160 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M7 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l_M7_D lab=phase}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l_M7_G lab=request}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l_M7_S lab=vdd}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l_M7_B lab=vdd}
T {drives the driver NAND} 1560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M8 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l_M8_D lab=phase}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l_M8_G lab=request}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l_M8_S lab=vss}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l_M8_B lab=vss}
T {fast fall at tc} 1960 875 0 0 0.2 0.2 {}
C {phase_driver.sym} 0 1200 0 0 {name=xdrv}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l_xdrv_vdd lab=vdd}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l_xdrv_vss lab=vss}
C {devices/lab_pin.sym} -100 1180 0 0 {name=l_xdrv_ph lab=phase}
C {devices/lab_pin.sym} -100 1200 0 0 {name=l_xdrv_pd lab=pd}
C {devices/lab_pin.sym} -100 1220 0 0 {name=l_xdrv_nbias lab=nbias}
C {devices/lab_pin.sym} 100 1180 0 1 {name=l_xdrv_gn lab=gn}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l_xdrv_gp lab=gp}
