v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/scripts/generate.py; edit the tables there} -420 -400 0 0 0.3 0.3 {}
T {pd gates the phase first, so nothing toggles in power-down} -420 -340 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ph}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=pd}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=gn}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=gp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_D lab=pdb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_G lab=pd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_S lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_B lab=vdd}
T {pd inverter, long against leakage at ff_hot} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_M2_D lab=pdb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_M2_G lab=pd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_M2_S lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_M2_B lab=vss}
T {pd inverter} 360 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_M3_D lab=a}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_M3_G lab=ph}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_M3_S lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_M3_B lab=vdd}
T {gating NAND, ph} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_M4_D lab=a}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_M4_G lab=pdb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_M4_S lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_M4_B lab=vdd}
T {gating NAND, pd} 1160 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l_M5_D lab=a}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_M5_G lab=pdb}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l_M5_S lab=n1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l_M5_B lab=vss}
T {pd device on top, so n1 stays at vss in power-down} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l_M6_D lab=n1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l_M6_G lab=ph}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l_M6_S lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l_M6_B lab=vss}
T {gating NAND, ph} 1960 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M7 L=0.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_M7_D lab=b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_M7_G lab=a}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_M7_S lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_M7_B lab=vdd}
T {inverter for the PMOS path, long against leakage} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_M8_D lab=b}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_M8_G lab=a}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_M8_S lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l_M8_B lab=vss}
T {inverter for the PMOS path} 360 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M9 L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 1 {name=l_M9_D lab=gn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_M9_G lab=a}
C {devices/lab_pin.sym} 820 370 0 1 {name=l_M9_S lab=vdd}
C {devices/lab_pin.sym} 820 400 0 1 {name=l_M9_B lab=vdd}
T {gn rise, switch turn-on, long against leakage} 760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M10 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l_M10_D lab=gn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_M10_G lab=a}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l_M10_S lab=sn}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l_M10_B lab=vss}
T {gn fall, small drop above the starving device} 1160 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M11 L=1 W=2.2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l_M11_D lab=sn}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l_M11_G lab=nbias}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l_M11_S lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l_M11_B lab=vss}
T {11 uA starving sink from nbias, 2 ns gn fall} 1560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l_M12_D lab=gn}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l_M12_G lab=pd}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l_M12_S lab=vss}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l_M12_B lab=vss}
T {holds gn low in power-down, when nbias is at vss} 1960 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M13 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_M13_D lab=gp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_M13_G lab=b}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_M13_S lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_M13_B lab=vss}
T {gp fall, switch turn-on, not starved} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M14 L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 1 {name=l_M14_D lab=gp}
C {devices/lab_pin.sym} 380 800 0 0 {name=l_M14_G lab=b}
C {devices/lab_pin.sym} 420 770 0 1 {name=l_M14_S lab=sp}
C {devices/lab_pin.sym} 420 800 0 1 {name=l_M14_B lab=vdd}
T {gp rise, small drop below the starving device} 360 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M15 L=0.5 W=12 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 1 {name=l_M15_D lab=sp}
C {devices/lab_pin.sym} 780 800 0 0 {name=l_M15_G lab=pb}
C {devices/lab_pin.sym} 820 770 0 1 {name=l_M15_S lab=vdd}
C {devices/lab_pin.sym} 820 800 0 1 {name=l_M15_B lab=vdd}
T {60 uA starving source, 6:1 from M18, 2 ns gp rise} 760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M16 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l_M16_D lab=gp}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l_M16_G lab=pdb}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l_M16_S lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l_M16_B lab=vdd}
T {holds gp high in power-down} 1160 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M17 L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l_M17_D lab=pb}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l_M17_G lab=nbias}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l_M17_S lab=vss}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l_M17_B lab=vss}
T {10 uA unit from nbias} 1560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=M18 L=0.5 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l_M18_D lab=pb}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l_M18_G lab=pb}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l_M18_S lab=vdd}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l_M18_B lab=vdd}
T {diode of the gp starving mirror, 10 uA} 1960 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M19 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l_M19_D lab=pb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l_M19_G lab=pdb}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l_M19_S lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l_M19_B lab=vdd}
T {turns the gp mirror off in power-down} -40 1250 0 0 0.2 0.2 {}
