v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 0 -60 0 -40 {}
T {vdd} -8 -36 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 40 0 60 {}
T {vss} -8 24 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -100 -10 -80 -10 {}
T {hold} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=hold dir=in}
L 4 80 -10 100 -10 {}
T {out} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=out dir=out}
L 4 -100 10 -80 10 {}
T {nbias} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=nbias dir=in}
T {@name} -80 -85 0 0 0.2 0.2 {}
T {@symname} -80 65 0 0 0.2 0.2 {}
