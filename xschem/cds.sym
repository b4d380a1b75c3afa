v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
T {vdd} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
L 4 -80 -20 -60 -20 {}
T {vss} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {pre} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pre dir=inout}
L 4 -80 20 -60 20 {}
T {x} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=x dir=inout}
L 4 -80 40 -60 40 {}
T {hold} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=hold dir=inout}
L 4 60 -40 80 -40 {}
T {vclamp} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vclamp dir=inout}
L 4 60 -20 80 -20 {}
T {phc} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=phc dir=in}
L 4 60 0 80 0 {}
T {phs} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=phs dir=in}
L 4 60 20 80 20 {}
T {pd} 55 14 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=pd dir=in}
L 4 60 40 80 40 {}
T {nbias} 55 34 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=nbias dir=in}
T {@symname} -50 65 0 0 0.2 0.2 {}
T {@name} -50 -85 0 0 0.2 0.2 {}
