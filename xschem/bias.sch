v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/scripts/generate.py; edit the tables there} -420 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=pbias}
T {CORE} -100 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M3_D lab=ng}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M3_G lab=pg}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M3_S lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M3_B lab=vdd}
T {10 uA, L=4 for matching, mirrors M4} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_M4_D lab=pg}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_M4_G lab=pg}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_M4_S lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_M4_B lab=vdd}
T {10 uA diode, L=4 for matching} 360 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M1 L=4 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_M1_D lab=ng}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_M1_G lab=ng}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_M1_S lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_M1_B lab=vss}
T {10 uA diode, L=4 for matching, gm = 1/R1} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2 L=4 W=32 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_M2_D lab=pg}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_M2_G lab=ng}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_M2_S lab=nr}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_M2_B lab=vss}
T {K = 4 units, so gm of M1 is 1/R1} 1160 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 0 0 0 {name=R1 L=36 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l_R1_P lab=nr}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l_R1_M lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_R1_B lab=vss}
T {sets the 10 uA unit at tt} 1560 50 0 0 0.2 0.2 {}
T {OUTPUT BRANCHES} -100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 L=4 W=40 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_M5_D lab=nbias}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_M5_G lab=pg}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_M5_S lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_M5_B lab=vdd}
T {twice M4, feeds the nbias diode} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M6 L=1 W=4 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_M6_D lab=nbias}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_M6_G lab=nbias}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_M6_S lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l_M6_B lab=vss}
T {nbias diode, 2 units, 20 uA} 360 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M8 L=1 W=10 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 1 {name=l_M8_D lab=pbias}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_M8_G lab=pbias}
C {devices/lab_pin.sym} 820 370 0 1 {name=l_M8_S lab=vdd}
C {devices/lab_pin.sym} 820 400 0 1 {name=l_M8_B lab=vdd}
T {pbias diode, 2 units, 20 uA} 760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M7 L=4 W=16 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l_M7_D lab=pbias}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_M7_G lab=ng}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l_M7_S lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l_M7_B lab=vss}
T {twice M1, drains the pbias diode} 1160 475 0 0 0.2 0.2 {}
T {Cw1, Cw2 are wire-load estimates until the block is drawn} -100 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=Cw1 value=50f}
C {devices/lab_pin.sym} 0 770 0 0 {name=l_Cw1_p lab=nbias}
C {devices/lab_pin.sym} 0 830 0 0 {name=l_Cw1_m lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=Cw2 value=50f}
C {devices/lab_pin.sym} 400 770 0 0 {name=l_Cw2_p lab=pbias}
C {devices/lab_pin.sym} 400 830 0 0 {name=l_Cw2_m lab=vdd}
T {POWER-DOWN} -100 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M9 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l_M9_D lab=pdb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l_M9_G lab=pd}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l_M9_S lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l_M9_B lab=vdd}
T {pd inverter, L=0.5 to cut leakage} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M10 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l_M10_D lab=pdb}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l_M10_G lab=pd}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l_M10_S lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l_M10_B lab=vss}
T {pd inverter} 360 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M11 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l_M11_D lab=pg}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l_M11_G lab=pdb}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l_M11_S lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l_M11_B lab=vdd}
T {pulls pg to vdd in power-down} 760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M12 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l_M12_D lab=ng}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l_M12_G lab=pd}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l_M12_S lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l_M12_B lab=vss}
T {pulls ng to vss in power-down} 1160 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M13 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l_M13_D lab=pbias}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_M13_G lab=pdb}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l_M13_S lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l_M13_B lab=vdd}
T {pbias to vdd} 1560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M14 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l_M14_D lab=nbias}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l_M14_G lab=pd}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l_M14_S lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l_M14_B lab=vss}
T {nbias to vss} 1960 1275 0 0 0.2 0.2 {}
T {START-UP} -100 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M15 L=7.9 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l_M15_D lab=su}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l_M15_G lab=pd}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l_M15_S lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l_M15_B lab=vdd}
T {weak pull-up, under 1 uA} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M16 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l_M16_D lab=su}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l_M16_G lab=pd}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l_M16_S lab=vss}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l_M16_B lab=vss}
T {holds su low in power-down} 360 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M17 L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l_M17_D lab=su}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l_M17_G lab=ng}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l_M17_S lab=vss}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l_M17_B lab=vss}
T {unit copy, releases su once the core runs} 760 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M18 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l_M18_D lab=pg}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l_M18_G lab=su}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l_M18_S lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l_M18_B lab=vss}
T {pulls pg down while su is high} 1160 1675 0 0 0.2 0.2 {}
