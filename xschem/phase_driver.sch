v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ph}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=pd}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=gn}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=gp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {pd inverter, long against leakage at ff_hot} -80 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pd inverter} 320 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {gating NAND, ph} 720 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {gating NAND, pd} 1120 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {pd device on top, so n1 stays at vss in power-down} 1520 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M6 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {gating NAND, ph} -80 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M7 L=0.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 1 {name=l25 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 380 400 0 0 {name=l26 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 420 370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {inverter for the PMOS path, long against leakage} 320 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l29 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 780 400 0 0 {name=l30 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 820 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {inverter for the PMOS path} 720 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M9 L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l33 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l34 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {gn rise, switch turn-on, long against leakage} 1120 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M10 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l37 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l38 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l39 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {gn fall, small drop above the starving device} 1520 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M11 L=1 W=2.2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l41 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l44 sig_type=std_logic lab=vss}
T {11 uA starving sink from nbias, 2 ns gn fall} -80 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M12 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l45 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 380 800 0 0 {name=l46 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 830 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l48 sig_type=std_logic lab=vss}
T {holds gn low in power-down, when nbias is at vss} 320 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M13 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l49 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 780 800 0 0 {name=l50 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 820 830 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l52 sig_type=std_logic lab=vss}
T {gp fall, switch turn-on, not starved} 720 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M14 L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l53 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l54 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l55 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {gp rise, small drop below the starving device} 1120 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M15 L=0.5 W=12 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l57 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {60 uA starving source, 6:1 from M18, 2 ns gp rise} 1520 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M16 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l61 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l62 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {holds gp high in power-down} -80 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M17 L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l65 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {10 uA unit from nbias} 320 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M18 L=0.5 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l69 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l70 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {diode of the gp starving mirror, 10 uA} 720 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M19 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l73 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l74 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {turns the gp mirror off in power-down} 1120 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1200 0 0 {name=Cw1 value=5f}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l77 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1600 0 0 {name=Cw2 value=10f}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l79 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l80 sig_type=std_logic lab=vss}
T {Cw1, Cw2: wire-load estimates until the block is drawn} 0 -200 0 0 0.25 0.25 {}
T {pd gates the phase first, so nothing toggles in power-down} 0 -160 0 0 0.25 0.25 {}
