v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=pd dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=nbias dir=out}
B 5 57.5 17.5 62.5 22.5 {name=pbias dir=out}
T {vdd} -8 -36 0 0 0.15 0.15 {}
T {vss} -8 26 0 0 0.15 0.15 {}
T {pd} -54 -6 0 0 0.15 0.15 {}
T {nbias} 26 -26 0 0 0.15 0.15 {}
T {pbias} 26 14 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
