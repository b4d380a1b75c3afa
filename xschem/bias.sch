v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=nbias}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=pbias}
T {CORE} -100 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3 L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l_M3_D lab=ng}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l_M3_G lab=pg}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l_M3_S lab=vdd}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l_M3_B lab=vdd}
T {10 uA, L=4 for matching, mirrors M4} -40 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M4 L=4 W=20 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 2 0 {name=l_M4_D lab=pg}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l_M4_G lab=pg}
C {devices/lab_pin.sym} 420 -130 2 0 {name=l_M4_S lab=vdd}
C {devices/lab_pin.sym} 420 -100 2 0 {name=l_M4_B lab=vdd}
T {10 uA diode, L=4 for matching} 360 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=4 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 2 0 {name=l_M1_D lab=ng}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_M1_G lab=ng}
C {devices/lab_pin.sym} 20 230 2 0 {name=l_M1_S lab=vss}
C {devices/lab_pin.sym} 20 200 2 0 {name=l_M1_B lab=vss}
T {10 uA diode, L=4 for matching, gm = 1/R1} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 L=4 W=32 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 0 {name=l_M2_D lab=pg}
C {devices/lab_pin.sym} 380 200 0 0 {name=l_M2_G lab=ng}
C {devices/lab_pin.sym} 420 230 2 0 {name=l_M2_S lab=nr}
C {devices/lab_pin.sym} 420 200 2 0 {name=l_M2_B lab=vss}
T {K = 4 units, so gm of M1 is 1/R1} 360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 500 0 0 {name=R1 L=36 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 400 470 2 0 {name=l_R1_P lab=nr}
C {devices/lab_pin.sym} 400 530 2 0 {name=l_R1_M lab=vss}
C {devices/lab_pin.sym} 380 500 0 0 {name=l_R1_B lab=vss}
T {sets the 10 uA unit at tt} 360 545 0 0 0.2 0.2 {}
T {OUTPUT BRANCHES} 800 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M5 L=4 W=40 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 2 0 {name=l_M5_D lab=nbias}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l_M5_G lab=pg}
C {devices/lab_pin.sym} 820 -130 2 0 {name=l_M5_S lab=vdd}
C {devices/lab_pin.sym} 820 -100 2 0 {name=l_M5_B lab=vdd}
T {twice M4, feeds the nbias diode} 760 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M6 L=1 W=4 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 2 0 {name=l_M6_D lab=nbias}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_M6_G lab=nbias}
C {devices/lab_pin.sym} 820 230 2 0 {name=l_M6_S lab=vss}
C {devices/lab_pin.sym} 820 200 2 0 {name=l_M6_B lab=vss}
T {nbias diode, 2 units, 20 uA} 760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M8 L=1 W=10 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 2 0 {name=l_M8_D lab=pbias}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l_M8_G lab=pbias}
C {devices/lab_pin.sym} 1220 -130 2 0 {name=l_M8_S lab=vdd}
C {devices/lab_pin.sym} 1220 -100 2 0 {name=l_M8_B lab=vdd}
T {pbias diode, 2 units, 20 uA} 1160 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M7 L=4 W=16 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l_M7_D lab=pbias}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l_M7_G lab=ng}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l_M7_S lab=vss}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l_M7_B lab=vss}
T {twice M1, drains the pbias diode} 1160 245 0 0 0.2 0.2 {}
T {Cw1, Cw2 are wire-load estimates until the block is drawn} 800 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 550 0 0 {name=Cw1 value=50f}
C {devices/lab_pin.sym} 800 520 2 0 {name=l_Cw1_p lab=nbias}
C {devices/lab_pin.sym} 800 580 2 0 {name=l_Cw1_m lab=vss}
C {devices/capa.sym} 1200 550 0 0 {name=Cw2 value=50f}
C {devices/lab_pin.sym} 1200 520 2 0 {name=l_Cw2_p lab=pbias}
C {devices/lab_pin.sym} 1200 580 2 0 {name=l_Cw2_m lab=vdd}
T {POWER-DOWN} 1600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M9 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -70 2 0 {name=l_M9_D lab=pdb}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l_M9_G lab=pd}
C {devices/lab_pin.sym} 1620 -130 2 0 {name=l_M9_S lab=vdd}
C {devices/lab_pin.sym} 1620 -100 2 0 {name=l_M9_B lab=vdd}
T {pd inverter, L=0.5 to cut leakage} 1560 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M10 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l_M10_D lab=pdb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l_M10_G lab=pd}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l_M10_S lab=vss}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l_M10_B lab=vss}
T {pd inverter} 1560 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M11 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 2 0 {name=l_M11_D lab=pg}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l_M11_G lab=pdb}
C {devices/lab_pin.sym} 2020 -130 2 0 {name=l_M11_S lab=vdd}
C {devices/lab_pin.sym} 2020 -100 2 0 {name=l_M11_B lab=vdd}
T {pulls pg to vdd in power-down} 1960 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M12 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 2 0 {name=l_M12_D lab=ng}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l_M12_G lab=pd}
C {devices/lab_pin.sym} 2020 230 2 0 {name=l_M12_S lab=vss}
C {devices/lab_pin.sym} 2020 200 2 0 {name=l_M12_B lab=vss}
T {pulls ng to vss in power-down} 1960 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=M13 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -70 2 0 {name=l_M13_D lab=pbias}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l_M13_G lab=pdb}
C {devices/lab_pin.sym} 2420 -130 2 0 {name=l_M13_S lab=vdd}
C {devices/lab_pin.sym} 2420 -100 2 0 {name=l_M13_B lab=vdd}
T {pbias to vdd} 2360 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M14 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 2 0 {name=l_M14_D lab=nbias}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l_M14_G lab=pd}
C {devices/lab_pin.sym} 2420 230 2 0 {name=l_M14_S lab=vss}
C {devices/lab_pin.sym} 2420 200 2 0 {name=l_M14_B lab=vss}
T {nbias to vss} 2360 245 0 0 0.2 0.2 {}
T {START-UP} 2800 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -100 0 0 {name=M15 L=7.9 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -70 2 0 {name=l_M15_D lab=su}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l_M15_G lab=pd}
C {devices/lab_pin.sym} 2820 -130 2 0 {name=l_M15_S lab=vdd}
C {devices/lab_pin.sym} 2820 -100 2 0 {name=l_M15_B lab=vdd}
T {weak pull-up, under 1 uA} 2760 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M16 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 2 0 {name=l_M16_D lab=su}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l_M16_G lab=pd}
C {devices/lab_pin.sym} 2820 230 2 0 {name=l_M16_S lab=vss}
C {devices/lab_pin.sym} 2820 200 2 0 {name=l_M16_B lab=vss}
T {holds su low in power-down} 2760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=M17 L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 2 0 {name=l_M17_D lab=su}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l_M17_G lab=ng}
C {devices/lab_pin.sym} 3220 230 2 0 {name=l_M17_S lab=vss}
C {devices/lab_pin.sym} 3220 200 2 0 {name=l_M17_B lab=vss}
T {unit copy, releases su once the core runs} 3160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=M18 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -130 2 0 {name=l_M18_D lab=pg}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l_M18_G lab=su}
C {devices/lab_pin.sym} 3220 -70 2 0 {name=l_M18_S lab=vss}
C {devices/lab_pin.sym} 3220 -100 2 0 {name=l_M18_B lab=vss}
T {pulls pg down while su is high} 3160 -55 0 0 0.2 0.2 {}
