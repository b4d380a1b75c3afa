v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -400 -80 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -400 -40 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -400 0 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -400 40 0 0 {name=p_nbias lab=nbias}
C {devices/ipin.sym} -400 80 0 0 {name=p_pbias lab=pbias}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=M1 L=0.5 W=20 nf=2 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0D lab=f1}
C {devices/lab_pin.sym} -20 0 2 0 {name=l0G lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0S lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0B lab=vss}
T {native pair, 10 um fingers (only bin at L = 0.5), gm/Id about 13 so SR/f0 holds} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 0 0 0 {name=M2 L=0.5 W=20 nf=2 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1D lab=f2}
C {devices/lab_pin.sym} 280 0 2 0 {name=l1G lab=inn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l1S lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l1B lab=vss}
T {matches M1} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=1 W=40 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l2D lab=tail}
C {devices/lab_pin.sym} 580 0 2 0 {name=l2G lab=nbf}
C {devices/lab_pin.sym} 620 30 0 0 {name=l2S lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l2B lab=vss}
T {tail 20 units, 220 uA} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=1 W=200 nf=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l3D lab=f1}
C {devices/lab_pin.sym} 880 0 2 0 {name=l3G lab=pfold}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l3S lab=a1}
C {devices/lab_pin.sym} 920 0 0 0 {name=l3B lab=vdd}
T {fold source 260 uA, above the tail so the fold never starves in slew} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=1 W=200 nf=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l4D lab=f2}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l4G lab=pfold}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l4S lab=a2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l4B lab=vdd}
T {matches M4} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M6 L=1 W=15.4 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l5D lab=pfold}
C {devices/lab_pin.sym} -20 300 2 0 {name=l5G lab=pfold}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5S lab=ar}
C {devices/lab_pin.sym} 20 300 0 0 {name=l5B lab=vdd}
T {fold reference, 1/13 of M4 at 20 uA} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M7 L=1 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l6D lab=pfold}
C {devices/lab_pin.sym} 280 300 2 0 {name=l6G lab=nbf}
C {devices/lab_pin.sym} 320 330 0 0 {name=l6S lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l6B lab=vss}
T {2 units, 20 uA into M6} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R1 W=2 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l7P lab=vdd}
C {devices/lab_pin.sym} 600 330 0 0 {name=l7M lab=a1}
C {devices/lab_pin.sym} 580 300 2 0 {name=l7B lab=vss}
T {about 0.8 k, 0.2 V drop} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R2 W=2 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l8P lab=vdd}
C {devices/lab_pin.sym} 900 330 0 0 {name=l8M lab=a2}
C {devices/lab_pin.sym} 880 300 2 0 {name=l8B lab=vss}
T {matches R1} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R3 W=1 L=30.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l9P lab=vdd}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l9M lab=ar}
C {devices/lab_pin.sym} 1180 300 2 0 {name=l9B lab=vss}
T {13 x R1 for the reference} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M8 L=1 W=60 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l10D lab=o1}
C {devices/lab_pin.sym} -20 600 2 0 {name=l10G lab=pcas}
C {devices/lab_pin.sym} 20 570 0 0 {name=l10S lab=f1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l10B lab=vdd}
T {LVT cascode, gate stays above vss at ss_cold} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=M9 L=1 W=60 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l11D lab=d2}
C {devices/lab_pin.sym} 280 600 2 0 {name=l11G lab=pcas}
C {devices/lab_pin.sym} 320 570 0 0 {name=l11S lab=f2}
C {devices/lab_pin.sym} 320 600 0 0 {name=l11B lab=vdd}
T {matches M8} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=M10 L=2 W=0.9 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l12D lab=pcas}
C {devices/lab_pin.sym} 580 600 2 0 {name=l12G lab=pcas}
C {devices/lab_pin.sym} 620 570 0 0 {name=l12S lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l12B lab=vdd}
T {weak diode sets fold Vsd near 0.45 V} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M11 L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l13D lab=pcas}
C {devices/lab_pin.sym} 880 600 2 0 {name=l13G lab=nbf}
C {devices/lab_pin.sym} 920 630 0 0 {name=l13S lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l13B lab=vss}
T {1 unit, 10 uA} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M12 L=0.5 W=30 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l14D lab=o1}
C {devices/lab_pin.sym} 1180 600 2 0 {name=l14G lab=ncas}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l14S lab=s1}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l14B lab=vss}
T {NMOS cascode} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M13 L=0.5 W=30 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l15D lab=d2}
C {devices/lab_pin.sym} -20 900 2 0 {name=l15G lab=ncas}
C {devices/lab_pin.sym} 20 930 0 0 {name=l15S lab=s2}
C {devices/lab_pin.sym} 20 900 0 0 {name=l15B lab=vss}
T {matches M12} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M14 L=1 W=90 nf=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l16D lab=s1}
C {devices/lab_pin.sym} 280 900 2 0 {name=l16G lab=d2}
C {devices/lab_pin.sym} 320 930 0 0 {name=l16S lab=b1}
C {devices/lab_pin.sym} 320 900 0 0 {name=l16B lab=vss}
T {mirror load, low Vov, degenerated} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M15 L=1 W=90 nf=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l17D lab=s2}
C {devices/lab_pin.sym} 580 900 2 0 {name=l17G lab=d2}
C {devices/lab_pin.sym} 620 930 0 0 {name=l17S lab=b2}
C {devices/lab_pin.sym} 620 900 0 0 {name=l17B lab=vss}
T {matches M14} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 900 0 0 {name=R4 W=2 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 870 0 0 {name=l18P lab=b1}
C {devices/lab_pin.sym} 900 930 0 0 {name=l18M lab=vss}
C {devices/lab_pin.sym} 880 900 2 0 {name=l18B lab=vss}
T {about 1 k, cuts load gm to about half} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=R5 W=2 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l19P lab=b2}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l19M lab=vss}
C {devices/lab_pin.sym} 1180 900 2 0 {name=l19B lab=vss}
T {matches R4} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M16 L=3.2 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l20D lab=ncas}
C {devices/lab_pin.sym} -20 1200 2 0 {name=l20G lab=ncas}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l20S lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l20B lab=vss}
T {weak diode, ncas about 1.1 V} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M17 L=1 W=5 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l21D lab=ncas}
C {devices/lab_pin.sym} 280 1200 2 0 {name=l21G lab=pbias}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l21S lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l21B lab=vdd}
T {1 unit, 10 uA} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M18 L=0.35 W=200 nf=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l22D lab=out}
C {devices/lab_pin.sym} 580 1200 2 0 {name=l22G lab=o1}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l22S lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l22B lab=vdd}
T {second stage, regular Vt for power-down leakage} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M19 L=1 W=80 nf=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l23D lab=out}
C {devices/lab_pin.sym} 880 1200 2 0 {name=l23G lab=nbf}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l23S lab=vss}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l23B lab=vss}
T {sink 40 units, 400 uA} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R6 W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l24P lab=o1}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l24M lab=z}
C {devices/lab_pin.sym} 1180 1200 2 0 {name=l24B lab=vss}
T {nulling resistor, about 1/gm of M18} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=C1 W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l25c0 lab=z}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l25c1 lab=out}
T {Miller, two units of 1.4 pF, f0 near 40 MHz} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1500 0 0 {name=C2 W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l26c0 lab=z}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l26c1 lab=out}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=R7 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l27P lab=nbias}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l27M lab=nbf}
C {devices/lab_pin.sym} 580 1500 2 0 {name=l27B lab=vss}
T {nbias filter, about 28 k} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1500 0 0 {name=C3 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l28c0 lab=nbf}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l28c1 lab=vss}
T {0.8 pF, pole near 7 MHz} 940 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=C4 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l29c0 lab=pfold}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l29c1 lab=vdd}
T {filters the fold reference} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M20 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l30D lab=pdb}
C {devices/lab_pin.sym} -20 1800 2 0 {name=l30G lab=pd}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l30S lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l30B lab=vdd}
T {pd inverter} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=M21 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l31D lab=pdb}
C {devices/lab_pin.sym} 280 1800 2 0 {name=l31G lab=pd}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l31S lab=vss}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l31B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=M22 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l32D lab=o1}
C {devices/lab_pin.sym} 580 1800 2 0 {name=l32G lab=pdb}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l32S lab=vdd}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l32B lab=vdd}
T {pulls o1 to vdd in power-down, out floats} 640 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1800 0 0 {name=Cw1 m=1 value=10f}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l33p lab=o1}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l33m lab=vss}
C {devices/capa.sym} 1200 1800 0 0 {name=Cw2 m=1 value=10f}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l34p lab=d2}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l34m lab=vss}
C {devices/capa.sym} 0 2100 0 0 {name=Cw3 m=1 value=10f}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l35p lab=f1}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l35m lab=vss}
C {devices/capa.sym} 300 2100 0 0 {name=Cw4 m=1 value=10f}
C {devices/lab_pin.sym} 300 2070 0 0 {name=l36p lab=f2}
C {devices/lab_pin.sym} 300 2130 0 0 {name=l36m lab=vss}
C {devices/capa.sym} 600 2100 0 0 {name=Cw5 m=1 value=20f}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l37p lab=out}
C {devices/lab_pin.sym} 600 2130 0 0 {name=l37m lab=vss}
T {Cw1..Cw5 are wire-load estimates until the block is drawn} -400 200 0 0 0.2 0.2 {}
