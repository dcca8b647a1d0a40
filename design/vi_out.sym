v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} -60 -85 0 0 0.3 0.3 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdda dir=inout}
L 4 -100 -30 -80 -30 {}
T {vdda} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vssa dir=inout}
L 4 -100 -10 -80 -10 {}
T {vssa} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=gate dir=in}
L 4 -100 10 -80 10 {}
T {gate} -75 4 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=fb dir=inout}
L 4 80 -30 100 -30 {}
T {fb} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vcm dir=inout}
L 4 80 -10 100 -10 {}
T {vcm} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=iout dir=out}
L 4 80 10 100 10 {}
T {iout} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ibias dir=in}
L 4 -100 30 -80 30 {}
T {ibias} -75 24 0 0 0.2 0.2 {}
