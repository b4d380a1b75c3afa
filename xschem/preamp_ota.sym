v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 0 -90 0 -70 {}
T {vdd} -8 -66 0 0 0.15 0.15 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 4 0 70 0 90 {}
T {vss} -8 54 0 0 0.15 0.15 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {inp} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
L 4 -100 -20 -80 -20 {}
T {inn} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
L 4 80 -40 100 -40 {}
T {out} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
L 4 -100 0 -80 0 {}
T {pd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
L 4 -100 20 -80 20 {}
T {nbias} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=nbias dir=in}
L 4 -100 40 -80 40 {}
T {pbias} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=pbias dir=in}
T {@name} -80 -115 0 0 0.2 0.2 {}
T {@symname} -80 95 0 0 0.2 0.2 {}
