v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 80 -20 100 -20 {}
T {out} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=inout}
L 4 80 0 100 0 {}
T {fb} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=fb dir=inout}
L 4 80 20 100 20 {}
T {vref} 75 14 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vref dir=inout}
L 4 0 50 0 70 {}
T {vss} -8 34 0 0 0.15 0.15 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@name} -80 -95 0 0 0.2 0.2 {}
T {@symname} -80 75 0 0 0.2 0.2 {}
