v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/scripts/generate.py; edit the tables there} -420 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=pbias}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=M1 L=0.5 W=20 nf=2 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_D lab=f1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_G lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_S lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_B lab=vss}
T {native pair, 10 um fingers, gm/Id about 14 at ss_cold so SR/f0 holds} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 0 0 0 {name=M2 L=0.5 W=20 nf=2 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_M2_D lab=f2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_M2_G lab=inn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_M2_S lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_M2_B lab=vss}
T {matches M1} 360 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=1 W=60 nf=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_M3_D lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_M3_G lab=nbf}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_M3_S lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_M3_B lab=vss}
T {tail 30 units, 330 uA, 57 V/us at ss_cold} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=1 W=350 nf=14 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_M4_D lab=f1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_M4_G lab=pfold}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_M4_S lab=a1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_M4_B lab=vdd}
T {fold source 1.35 x tail, so f1 holds up while the pair slews} 1160 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=1 W=350 nf=14 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l_M5_D lab=f2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_M5_G lab=pfold}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l_M5_S lab=a2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l_M5_B lab=vdd}
T {matches M4} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=1 W=15.4 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l_M6_D lab=pfold}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l_M6_G lab=pfold}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l_M6_S lab=ar}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l_M6_B lab=vdd}
T {fold reference, 1/13 of M4 at 20 uA} 1960 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 L=1 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_M7_D lab=pfold}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_M7_G lab=nbf}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_M7_S lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_M7_B lab=vss}
T {2 units, 20 uA into M6} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R1 W=2 L=2.06 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l_R1_P lab=vdd}
C {devices/lab_pin.sym} 400 430 0 0 {name=l_R1_M lab=a1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_R1_B lab=vss}
T {about 0.45 k, 0.2 V drop} 360 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=R2 W=2 L=2.06 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l_R2_P lab=vdd}
C {devices/lab_pin.sym} 800 430 0 0 {name=l_R2_M lab=a2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_R2_B lab=vss}
T {matches R1} 760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R3 W=1 L=30.2 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l_R3_P lab=vdd}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l_R3_M lab=ar}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_R3_B lab=vss}
T {13 x R1 for the reference} 1160 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=M8 L=1 W=120 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l_M8_D lab=o1}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l_M8_G lab=pcas}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l_M8_S lab=f1}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l_M8_B lab=vdd}
T {LVT cascode, gate stays above vss at ss_cold, 10 um fingers as drawn} 1560 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=M9 L=1 W=120 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l_M9_D lab=d2}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l_M9_G lab=pcas}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l_M9_S lab=f2}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l_M9_B lab=vdd}
T {matches M8} 1960 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M10 L=2 W=0.9 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_M10_D lab=pcas}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_M10_G lab=pcas}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_M10_S lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_M10_B lab=vdd}
T {weak diode sets fold Vsd near 0.45 V} -40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M11 L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l_M11_D lab=pcas}
C {devices/lab_pin.sym} 380 800 0 0 {name=l_M11_G lab=nbf}
C {devices/lab_pin.sym} 420 830 0 1 {name=l_M11_S lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l_M11_B lab=vss}
T {1 unit, 10 uA} 360 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M12 L=0.5 W=60 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l_M12_D lab=o1}
C {devices/lab_pin.sym} 780 800 0 0 {name=l_M12_G lab=ncas}
C {devices/lab_pin.sym} 820 830 0 1 {name=l_M12_S lab=s1}
C {devices/lab_pin.sym} 820 800 0 1 {name=l_M12_B lab=vss}
T {NMOS cascode} 760 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M13 L=0.5 W=60 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l_M13_D lab=d2}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l_M13_G lab=ncas}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l_M13_S lab=s2}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l_M13_B lab=vss}
T {matches M12} 1160 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M14 L=1 W=180 nf=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l_M14_D lab=s1}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l_M14_G lab=d2}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l_M14_S lab=b1}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l_M14_B lab=vss}
T {mirror load, low Vov, degenerated} 1560 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M15 L=1 W=180 nf=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l_M15_D lab=s2}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l_M15_G lab=d2}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l_M15_S lab=b2}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l_M15_B lab=vss}
T {matches M14} 1960 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R4 W=2 L=2.5 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l_R4_P lab=b1}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l_R4_M lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l_R4_B lab=vss}
T {about 0.5 k, cuts load gm to about half} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R5 W=2 L=2.5 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l_R5_P lab=b2}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l_R5_M lab=vss}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l_R5_B lab=vss}
T {matches R4} 360 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M16 L=3.2 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l_M16_D lab=ncas}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l_M16_G lab=ncas}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l_M16_S lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l_M16_B lab=vss}
T {weak diode, ncas about 1.1 V} 760 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M17 L=1 W=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l_M17_D lab=ncas}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l_M17_G lab=pbias}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l_M17_S lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l_M17_B lab=vdd}
T {1 unit, 10 uA} 1160 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M18 L=0.35 W=200 nf=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l_M18_D lab=out}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l_M18_G lab=o1}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l_M18_S lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l_M18_B lab=vdd}
T {second stage, regular Vt for power-down leakage} 1560 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M19 L=1 W=80 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l_M19_D lab=out}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l_M19_G lab=nbf}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l_M19_S lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l_M19_B lab=vss}
T {sink 40 units, 400 uA} 1960 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=R6 W=1 L=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l_R6_P lab=o1}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l_R6_M lab=z}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l_R6_B lab=vss}
T {nulling resistor, about 1/gm of M18} -40 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1600 0 0 {name=C1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l_C1_c0 lab=z}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l_C1_c1 lab=out}
T {Miller, two units of 1.7 pF, f0 33 to 44 MHz over corners} 360 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1600 0 0 {name=C2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l_C2_c0 lab=z}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l_C2_c1 lab=out}
C {sky130_fd_pr/res_high_po.sym} 1200 1600 0 0 {name=R7 W=0.35 L=3 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l_R7_P lab=nbias}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l_R7_M lab=nbf}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l_R7_B lab=vss}
T {nbias filter, about 3 k, so nbf recovers from a step in ns} 1160 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1600 0 0 {name=C3 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l_C3_c0 lab=nbf}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l_C3_c1 lab=vss}
T {1.6 pF, holds nbf against the kick of M19, so the rise settles at ff_hot} 1560 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1600 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1570 0 0 {name=l_C4_c0 lab=pfold}
C {devices/lab_pin.sym} 2000 1630 0 0 {name=l_C4_c1 lab=vdd}
T {filters the fold reference} 1960 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M20 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l_M20_D lab=pdb}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l_M20_G lab=pd}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l_M20_S lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l_M20_B lab=vdd}
T {pd inverter} -40 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=M21 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l_M21_D lab=pdb}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l_M21_G lab=pd}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l_M21_S lab=vss}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l_M21_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=M22 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l_M22_D lab=o1}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l_M22_G lab=pdb}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l_M22_S lab=vdd}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l_M22_B lab=vdd}
T {pulls o1 to vdd in power-down, out floats} 760 2050 0 0 0.2 0.2 {}
