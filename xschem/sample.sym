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
L 4 0 -70 0 -50 {}
T {vdd} -8 -46 0 0 0.15 0.15 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 50 0 70 {}
T {vss} -8 34 0 0 0.15 0.15 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 80 -20 100 -20 {}
T {x} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=x dir=inout}
L 4 80 0 100 0 {}
T {hold} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=hold dir=inout}
L 4 -100 -20 -80 -20 {}
T {phs} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=phs dir=in}
L 4 -100 0 -80 0 {}
T {pd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
L 4 -100 20 -80 20 {}
T {nbias} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=nbias dir=in}
L 4 80 20 100 20 {}
T {open} 75 14 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=open dir=out}
T {@name} -80 -95 0 0 0.2 0.2 {}
T {@symname} -80 75 0 0 0.2 0.2 {}
