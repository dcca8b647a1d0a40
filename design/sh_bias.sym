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
L 4 -80 210 80 210 {}
L 4 -80 -10 -80 210 {}
L 4 80 -10 80 210 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdda dir=inout}
T {vdda} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vssa dir=inout}
T {vssa} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ibias dir=in}
T {ibias} -75 44 0 0 0.2 0.2 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=trim0 dir=in}
T {trim0} -75 64 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=trim1 dir=in}
T {trim1} -75 84 0 0 0.2 0.2 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=trim2 dir=in}
T {trim2} -75 104 0 0 0.2 0.2 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=trim3 dir=in}
T {trim3} -75 124 0 0 0.2 0.2 {}
L 7 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=trim4 dir=in}
T {trim4} -75 144 0 0 0.2 0.2 {}
L 7 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=pbc dir=out}
T {pbc} 75 4 0 1 0.2 0.2 {}
L 7 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=pcas dir=out}
T {pcas} 75 24 0 1 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=nmc dir=out}
T {nmc} 75 44 0 1 0.2 0.2 {}
L 7 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=nb dir=out}
T {nb} 75 64 0 1 0.2 0.2 {}
L 7 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=vref dir=out}
T {vref} 75 84 0 1 0.2 0.2 {}
L 7 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=nf dir=out}
T {nf} 75 104 0 1 0.2 0.2 {}
L 7 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=nfc dir=out}
T {nfc} 75 124 0 1 0.2 0.2 {}
L 7 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=pmc dir=out}
T {pmc} 75 144 0 1 0.2 0.2 {}
L 7 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=cx dir=inout}
T {cx} 75 164 0 1 0.2 0.2 {}
L 7 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=ts1 dir=inout}
T {ts1} 75 184 0 1 0.2 0.2 {}
T {@symname} -40 100.0 0 0 0.3 0.3 {}
T {@name} 60 -30 0 0 0.2 0.2 {}
