v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -280 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=ph}
C {devices/ipin.sym} -200 0 0 0 {name=p4 lab=pd}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} 1320 0 0 0 {name=p6 lab=gn}
C {devices/opin.sym} 2240 0 0 0 {name=p7 lab=gp}
N -200 -280 2660 -280 {}
N -200 280 2420 280 {}

T {PD INVERTER} -40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {pd inverter, long against
leakage at ff_hot} 30 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {pd inverter} 30 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 lab=vss}
C {devices/lab_wire.sym} 100 -340 0 0 {name=l3 lab=pdb}
N 20 -230 20 -280 {}
N 20 130 20 280 {}
N -20 -200 -40 -200 {}
N -40 -200 -40 100 {}
N -40 100 -20 100 {}
N -200 0 -40 0 {}
N 20 -170 20 70 {}
N 20 -20 100 -20 {}
N 100 -20 100 -340 {}
N 100 -340 2620 -340 {}

T {GATING NAND} 260 -420 0 0 0.3 0.3 {}
T {pd gates the phase first,
so nothing toggles in power-down} 260 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M4 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {gating NAND, pd} 330 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=M3 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {gating NAND, ph} 590 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l6 lab=ph}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M5 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {pd device on top, so n1
stays at vss in power-down} 330 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 100 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {gating NAND, ph} 330 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l9 lab=ph}
C {devices/lab_wire.sym} 320 170 0 0 {name=l10 lab=n1}
C {devices/lab_wire.sym} 580 -120 0 0 {name=l11 lab=a}
N 320 -230 320 -280 {}
N 580 -230 580 -280 {}
N 280 -340 280 -200 {}
N 280 -200 280 100 {}
N 320 -170 320 70 {}
N 320 130 320 170 {}
N 320 230 320 280 {}
N 580 -170 580 -120 {}
N 320 -120 580 -120 {}
N 580 -120 840 -120 {}

T {GN DRIVER} 820 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -200 0 0 {name=M9 L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
T {gn rise, switch turn-on,
long against leakage} 890 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 100 0 0 {name=M10 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
T {gn fall, small drop above
the starving device} 890 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 100 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 200 0 0 {name=M11 L=2 W=11.6 nf=4 model=nfet_01v8 spiceprefix=X}
T {starving sink from nbias, 2 ns gn fall
on the drawn gate line; long, so the
fall spreads less over corners} 890 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 200 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 840 200 0 0 {name=l15 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 1120 100 0 0 {name=M12 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {holds gn low in power-down,
when nbias is at vss} 1150 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l17 lab=pd}
C {devices/lab_wire.sym} 880 170 0 0 {name=l18 lab=sn}
N 880 -230 880 -280 {}
N 840 -200 840 -120 {}
N 840 -120 840 100 {}
N 880 -170 880 70 {}
N 880 130 880 170 {}
N 880 230 880 280 {}
N 880 0 1320 0 {}
N 1140 0 1140 70 {}
N 1140 130 1140 280 {}


T {GP DRIVER} 1460 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M7 L=0.5 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {inverter for the PMOS path,
long against leakage} 1530 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M8 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {inverter for the PMOS path} 1530 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l20 lab=vss}
C {devices/lab_wire.sym} 1520 0 0 0 {name=l21 lab=b}
N 840 -120 1460 -120 {}
N 1480 -200 1460 -200 {}
N 1460 -200 1460 100 {}
N 1460 100 1480 100 {}
N 1520 -230 1520 -280 {}
N 1520 -170 1520 70 {}
N 1520 130 1520 280 {}
N 1520 0 1720 0 {}

C {sky130_fd_pr/pfet_01v8.sym} 1760 -200 0 0 {name=M15 L=2 W=19 nf=5 model=pfet_01v8 spiceprefix=X}
T {48 uA starving source, 19:4 from M18,
2 ns gp rise on the drawn gate line;
long, so the rise spreads less over corners} 1790 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l23 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -100 0 0 {name=M14 L=0.15 W=6 nf=1 model=pfet_01v8 spiceprefix=X}
T {gp rise, small drop below
the starving device} 1790 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 -100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=M13 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {gp fall, switch turn-on,
not starved} 1790 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M16 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {holds gp high in power-down} 2030 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l26 lab=vdd}
C {devices/lab_wire.sym} 1780 -130 0 0 {name=l27 lab=sp}
N 1780 -230 1780 -280 {}
N 1780 -170 1780 -130 {}
N 1740 -100 1720 -100 {}
N 1720 -100 1720 100 {}
N 1720 100 1740 100 {}
N 1780 -70 1780 70 {}
N 1780 130 1780 280 {}
N 1780 0 2240 0 {}
N 2020 -230 2020 -280 {}
N 2020 -170 2020 0 {}
N 1980 -340 1980 -200 {}


T {GP STARVING MIRROR} 2360 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M18 L=2 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
T {diode of the gp starving
mirror, 10 uA, M15 unit} 2430 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -200 0 0 {name=M19 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {turns the gp mirror off
in power-down} 2670 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2660 -200 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M17 L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
T {10 uA unit from nbias} 2430 130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l31 lab=nbias}
C {devices/lab_wire.sym} 2420 -80 0 0 {name=l32 lab=pb}
N 2420 -230 2420 -280 {}
N 2420 -170 2420 70 {}
N 2380 -200 2360 -200 {}
N 2360 -200 2360 -120 {}
N 2360 -120 2420 -120 {}
N 2660 -230 2660 -280 {}
N 2660 -170 2660 -80 {}
N 2660 -80 2420 -80 {}
N 2620 -340 2620 -200 {}
N 2420 130 2420 280 {}
