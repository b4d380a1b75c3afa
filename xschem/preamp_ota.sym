v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=inp dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inn dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=out dir=out}
B 5 -82.5 -62.5 -77.5 -57.5 {name=pd dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=nbias dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pbias dir=in}
T {@symname} -60 -5 0 0 0.2 0.2 {}
T {@name} -60 10 0 0 0.2 0.2 {}
