v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 70 -80 70 -80 -70 {}
T {@symname} -60 75 0 0 0.3 0.3 {}
T {@name} -60 -95 0 0 0.3 0.3 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdda dir=inout}
L 4 -100 -40 -80 -40 {}
T {vdda} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vssa dir=inout}
L 4 -100 -20 -80 -20 {}
T {vssa} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
L 4 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 4 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
L 4 80 -40 100 -40 {}
T {out} 75 -46 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
L 4 -100 40 -80 40 {}
T {ibias} -75 34 0 0 0.2 0.2 {}
