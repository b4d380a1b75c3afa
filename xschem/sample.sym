v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
T {vdd} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
L 4 -80 -10 -60 -10 {}
T {vss} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
L 4 -80 10 -60 10 {}
T {x} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=x dir=inout}
L 4 -80 30 -60 30 {}
T {hold} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=hold dir=inout}
L 4 60 -30 80 -30 {}
T {phs} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=phs dir=in}
L 4 60 -10 80 -10 {}
T {pd} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=pd dir=in}
L 4 60 10 80 10 {}
T {nbias} 55 4 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=nbias dir=in}
T {@symname} -50 55 0 0 0.2 0.2 {}
T {@name} -50 -75 0 0 0.2 0.2 {}
