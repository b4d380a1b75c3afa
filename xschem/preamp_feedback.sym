v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=fb dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vref dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -60 -5 0 0 0.2 0.2 {}
T {@name} -60 10 0 0 0.2 0.2 {}
