v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
T {vdd} -8 -76 0 0 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 80 0 100 {}
T {vss} -8 64 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 -100 -50 -80 -50 {}
T {inp} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
L 4 -100 -30 -80 -30 {}
T {inn} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
L 4 80 -50 100 -50 {}
T {fb} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=fb dir=out}
L 4 -100 -10 -80 -10 {}
T {vref} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vref dir=in}
L 4 80 -30 100 -30 {}
T {out} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=out}
L 4 -100 10 -80 10 {}
T {pd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pd dir=in}
L 4 -100 30 -80 30 {}
T {nbias} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=nbias dir=in}
L 4 -100 50 -80 50 {}
T {pbias} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pbias dir=in}
T {@name} -80 -125 0 0 0.2 0.2 {}
T {@symname} -80 105 0 0 0.2 0.2 {}
