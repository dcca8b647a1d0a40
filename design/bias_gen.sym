v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 120 -80 120 -80 -120 {}
T {@symname} -60 125 0 0 0.3 0.3 {}
T {@name} -60 -145 0 0 0.3 0.3 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdda dir=inout}
L 4 -100 -90 -80 -90 {}
T {vdda} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vssa dir=inout}
L 4 -100 -70 -80 -70 {}
T {vssa} -75 -76 0 0 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=ib0 dir=out}
L 4 80 -90 100 -90 {}
T {ib0} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=ib1 dir=out}
L 4 80 -70 100 -70 {}
T {ib1} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=ib2 dir=out}
L 4 80 -50 100 -50 {}
T {ib2} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ib3 dir=out}
L 4 80 -30 100 -30 {}
T {ib3} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ib4 dir=out}
L 4 80 -10 100 -10 {}
T {ib4} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=ib5 dir=out}
L 4 80 10 100 10 {}
T {ib5} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=ib6 dir=out}
L 4 80 30 100 30 {}
T {ib6} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=ib7 dir=out}
L 4 80 50 100 50 {}
T {ib7} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=ib8 dir=out}
L 4 80 70 100 70 {}
T {ib8} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=ib9 dir=out}
L 4 80 90 100 90 {}
T {ib9} 75 84 0 1 0.2 0.2 {}
