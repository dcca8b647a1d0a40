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
L 4 -80 250 80 250 {}
L 4 -80 -10 -80 250 {}
L 4 80 -10 80 250 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdda dir=inout}
T {vdda} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vssa dir=inout}
T {vssa} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=iin dir=in}
T {iin} -75 44 0 0 0.2 0.2 {}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=iout dir=out}
T {iout} 75 44 0 1 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=track dir=in}
T {track} -75 84 0 0 0.2 0.2 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=trackb dir=in}
T {trackb} -75 104 0 0 0.2 0.2 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=ibias dir=in}
T {ibias} -75 124 0 0 0.2 0.2 {}
L 7 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=trim0 dir=in}
T {trim0} -75 144 0 0 0.2 0.2 {}
L 7 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=trim1 dir=in}
T {trim1} -75 164 0 0 0.2 0.2 {}
L 7 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=trim2 dir=in}
T {trim2} -75 184 0 0 0.2 0.2 {}
L 7 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=trim3 dir=in}
T {trim3} -75 204 0 0 0.2 0.2 {}
L 7 -100 230 -80 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=trim4 dir=in}
T {trim4} -75 224 0 0 0.2 0.2 {}
T {@symname} -80 255 0 0 0.25 0.25 {}
T {@name} -80 -30 0 0 0.2 0.2 {}
T {tracks while track is high, output inverted} -80 280 0 0 0.18 0.18 {}
