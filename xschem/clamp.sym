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
L 4 0 -80 0 -60 {}
T {vdd} -8 -56 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 60 0 80 {}
T {vss} -8 44 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 80 -30 100 -30 {}
T {pre} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=pre dir=inout}
L 4 80 -10 100 -10 {}
T {x} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=x dir=inout}
L 4 80 10 100 10 {}
T {vclamp} 75 4 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=vclamp dir=inout}
L 4 -100 -30 -80 -30 {}
T {phc} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=phc dir=in}
L 4 -100 -10 -80 -10 {}
T {sample_open} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=sample_open dir=in}
L 4 -100 10 -80 10 {}
T {pd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pd dir=in}
L 4 -100 30 -80 30 {}
T {nbias} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=nbias dir=in}
T {@name} -80 -105 0 0 0.2 0.2 {}
T {@symname} -80 85 0 0 0.2 0.2 {}
