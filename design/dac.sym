v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 150 80 150 {}
L 4 -80 -10 -80 150 {}
L 4 80 -10 80 150 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdda dir=inout}
T {vdda} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vssa dir=inout}
T {vssa} -75 24 0 0 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=iout dir=out}
T {iout} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=dump dir=out}
T {dump} 75 24 0 1 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=sel_lo dir=in}
T {sel_lo} -75 44 0 0 0.2 0.2 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=sel_lob dir=in}
T {sel_lob} -75 64 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=sel_hi dir=in}
T {sel_hi} -75 84 0 0 0.2 0.2 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=sel_hib dir=in}
T {sel_hib} -75 104 0 0 0.2 0.2 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=ibias dir=in}
T {ibias} -75 124 0 0 0.2 0.2 {}
T {@symname} -80 155 0 0 0.25 0.25 {}
T {@name} -80 -30 0 0 0.2 0.2 {}
T {a unit goes to iout while its sel is low} -80 180 0 0 0.18 0.18 {}
