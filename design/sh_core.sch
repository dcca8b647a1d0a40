v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -350 0 0 {name=p1 lab=vdda}
C {iopin.sym} -1000 -320 0 0 {name=p2 lab=vssa}
C {ipin.sym} -1000 -290 0 0 {name=p3 lab=iin}
C {opin.sym} -1000 -260 0 0 {name=p4 lab=iout}
C {ipin.sym} -1000 -230 0 0 {name=p5 lab=track}
C {ipin.sym} -1000 -200 0 0 {name=p6 lab=trackb}
C {ipin.sym} -1000 -170 0 0 {name=p7 lab=ibias}
C {ipin.sym} -1000 -140 0 0 {name=p8 lab=pbc}
C {ipin.sym} -1000 -110 0 0 {name=p9 lab=pcas}
C {ipin.sym} -1000 -80 0 0 {name=p10 lab=nmc}
C {ipin.sym} -1000 -50 0 0 {name=p11 lab=nb}
C {ipin.sym} -1000 -20 0 0 {name=p12 lab=vref}
C {ipin.sym} -1000 10 0 0 {name=p13 lab=nf}
C {ipin.sym} -1000 40 0 0 {name=p14 lab=nfc}
C {ipin.sym} -1000 70 0 0 {name=p15 lab=pmc}
C {iopin.sym} -1000 100 0 0 {name=p16 lab=cx}
C {iopin.sym} -1000 130 0 0 {name=p17 lab=ts1}
T {input steering} -700 -390 0 0 0.4 0.4 {}
T {in hold the input goes to the clamp at cx, so an overload never reaches x} -700 -351 0 0 0.25 0.25 {}
T {CXH stands in for the input node while the input is away, so the loop keeps its margin in hold} -700 546 0 0 0.25 0.25 {}
T {i-v converter pair and mirror} -140 -390 0 0 0.4 0.4 {}
T {M5, M7, M1, M2 are equal square-law devices without degeneration, so Eq. (1) and (2) hold} -140 -351 0 0 0.25 0.25 {}
T {MT1 and MT2 are 5 times the input diode, 2Is of 50 uA} -140 -325 0 0 0.25 0.25 {}
T {CC from x to g7 is the only compensation, and its feedforward around the amplifier keeps the margin at ff_cold} 336 221 0 0 0.25 0.25 {}
T {loop amplifier} 728 -390 0 0 0.4 0.4 {}
T {MB21, MB22 at 32/0.5 give the loop a crossover near 90 MHz at ss_hot} 728 -351 0 0 0.25 0.25 {}
T {the rsil stub RW at the amplifier gate is where the loop is opened for the Tian probes} 728 -325 0 0 0.25 0.25 {}
T {followers to the pair gates and the hold switches} 1400 -390 0 0 0.4 0.4 {}
T {the hold followers M11, M12 equal M9, M10, because unequal followers cost gain} 1400 -351 0 0 0.25 0.25 {}
T {sampling switches and hold capacitors} -700 728 0 0 0.4 0.4 {}
T {the PMOS wells are tied to the hold side against body effect at ss_cold} -700 767 0 0 0.25 0.25 {}
T {both halves mirror each other, so feed-through stays common mode} -700 793 0 0 0.25 0.25 {}
T {output pair, folded cascode and output mirror} 420 728 0 0 0.4 0.4 {}
T {RF and RP degenerate the bias-only sinks and mirror to lower their noise} 420 767 0 0 0.25 0.25 {}
N 0 -230 0 -160 {lab=te1}
N 0 -100 0 -30 {lab=se}
N 0 30 0 100 {lab=d5}
N 0 160 0 230 {lab=x}
N 0 290 0 360 {lab=m5}
N 224 30 224 100 {lab=d7}
N 224 160 224 230 {lab=y7}
N 224 290 224 360 {lab=m7}
N 840 -230 840 -160 {lab=b1}
N 840 -100 840 -30 {lab=c1}
N 840 30 840 100 {lab=sb}
N 1064 -230 1064 -160 {lab=b2}
N 1064 -100 1064 -30 {lab=c2}
N 1540 -100 1540 -30 {lab=g5}
N 1764 -100 1764 -30 {lab=s5}
N 1988 -100 1988 -30 {lab=g7}
N 2212 -100 2212 -30 {lab=s7}
N -364 992 -364 1062 {lab=h1}
N 84 992 84 1062 {lab=h2}
N 560 862 560 932 {lab=ts1}
N 560 992 560 1062 {lab=ss}
N 560 1122 560 1192 {lab=d1}
N 560 1252 560 1322 {lab=f1}
N 560 1382 560 1452 {lab=rf1}
N 784 1122 784 1192 {lab=d2}
N 784 1252 784 1322 {lab=f2}
N 784 1382 784 1452 {lab=rf2}
N 1064 862 1064 932 {lab=rp1}
N 1064 992 1064 1062 {lab=pq1}
N 1064 1122 1064 1192 {lab=iout}
N 1288 862 1288 932 {lab=rp2}
N 1288 992 1288 1062 {lab=pq2}
N 1288 1122 1288 1192 {lab=pm}
N 40 390 184 390 {lab=y7}
N 40 130 184 130 {lab=pcas}
N 40 260 184 260 {lab=nmc}
N 1580 -130 1724 -130 {lab=b1}
N 1580 0 1724 0 {lab=nb}
N 2028 -130 2172 -130 {lab=b2}
N 2028 0 2172 0 {lab=nb}
N 600 1222 744 1222 {lab=pcas}
N 600 1352 744 1352 {lab=nf}
N 1104 962 1248 962 {lab=pm}
N 1104 1092 1248 1092 {lab=pmc}
N 1104 1222 1248 1222 {lab=nfc}
N -588 -130 -528 -130 {lab=vssa}
N -420 -130 -360 -130 {lab=vdda}
N -588 130 -528 130 {lab=vssa}
N -420 130 -360 130 {lab=vdda}
N -588 390 -528 390 {lab=vssa}
N -420 390 -360 390 {lab=vdda}
N 0 -260 60 -260 {lab=vdda}
N 0 -130 60 -130 {lab=vdda}
N 0 0 60 0 {lab=se}
N 0 130 -60 130 {lab=d5}
N 0 260 -60 260 {lab=vssa}
N 0 390 -60 390 {lab=vssa}
N 224 0 284 0 {lab=se}
N 224 130 284 130 {lab=d7}
N 224 260 284 260 {lab=vssa}
N 224 390 284 390 {lab=vssa}
N 840 -130 900 -130 {lab=vssa}
N 840 0 780 0 {lab=vssa}
N 840 130 900 130 {lab=vssa}
N 1064 -130 1124 -130 {lab=vssa}
N 1064 0 1124 0 {lab=vssa}
N 1540 -130 1480 -130 {lab=vssa}
N 1540 0 1480 0 {lab=vssa}
N 1764 -130 1824 -130 {lab=vssa}
N 1764 0 1824 0 {lab=vssa}
N 1988 -130 1928 -130 {lab=vssa}
N 1988 0 1928 0 {lab=vssa}
N 2212 -130 2272 -130 {lab=vssa}
N 2212 0 2272 0 {lab=vssa}
N -560 962 -500 962 {lab=vssa}
N -364 962 -304 962 {lab=h1}
N -112 962 -52 962 {lab=vssa}
N 84 962 144 962 {lab=h2}
N 560 832 620 832 {lab=vdda}
N 560 962 620 962 {lab=vdda}
N 560 1092 620 1092 {lab=ss}
N 560 1222 500 1222 {lab=d1}
N 560 1352 500 1352 {lab=vssa}
N 784 1092 844 1092 {lab=ss}
N 784 1222 844 1222 {lab=d2}
N 784 1352 844 1352 {lab=vssa}
N 1064 962 1004 962 {lab=vdda}
N 1064 1092 1004 1092 {lab=vdda}
N 1064 1222 1004 1222 {lab=vssa}
N 1288 962 1348 962 {lab=vdda}
N 1288 1092 1348 1092 {lab=vdda}
N 1288 1222 1348 1222 {lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} -608 -130 0 0 {name=MSIN l=0.5u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 -130 0 0 {name=MSIP l=0.5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -608 130 0 0 {name=MSDN l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 130 0 0 {name=MSDP l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -608 390 0 0 {name=MHN l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 390 0 0 {name=MHP l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -420 520 0 0 {name=CXH model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -260 0 0 {name=MT1 l=2u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -130 0 0 {name=MT1C l=1u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 0 0 0 {name=M5 l=1u w=6.7u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 130 0 1 {name=MC5 l=0.5u w=44u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 260 0 1 {name=MM5C l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 390 0 1 {name=MM5 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 204 0 0 0 {name=M7 l=1u w=6.7u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 204 130 0 0 {name=MC7 l=0.5u w=22u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 204 260 0 0 {name=MM7C l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 204 390 0 0 {name=MM7 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 130 0 0 {name=CC model=cap_cmim w=10.00e-6 l=10.00e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 840 -260 0 0 {name=RB1 w=0.500e-6 l=17.9e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -130 0 0 {name=MB21C l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 0 0 1 {name=MB22 l=0.5u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 130 0 0 {name=MBT l=2u w=264u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1064 -260 0 0 {name=RB2 w=0.500e-6 l=17.9e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1044 -130 0 0 {name=MB22C l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1044 0 0 0 {name=MB21 l=0.5u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1232 260 0 0 {name=RW w=1.000e-6 l=2.000e-6 model=rsil body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -130 0 1 {name=M9 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 1 {name=MS9 l=1u w=165u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1744 -130 0 0 {name=M11 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1744 0 0 0 {name=MS11 l=1u w=165u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2008 -130 0 1 {name=M10 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2008 0 0 1 {name=MS10 l=1u w=165u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2192 -130 0 0 {name=M12 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2192 0 0 0 {name=MS12 l=1u w=165u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 962 0 0 {name=MTN1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -384 962 0 0 {name=MTP1 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -364 1092 0 0 {name=C1 model=cap_cmim w=25.80e-6 l=25.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -132 962 0 0 {name=MTN2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 64 962 0 0 {name=MTP2 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 84 1092 0 0 {name=C2 model=cap_cmim w=25.80e-6 l=25.80e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 832 0 0 {name=MT2 l=2u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 962 0 0 {name=MT2C l=1u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 1092 0 0 {name=M1 l=1u w=6.7u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 1222 0 1 {name=MC1 l=0.5u w=44u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1352 0 1 {name=MF1 l=2u w=130u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 560 1482 0 0 {name=RF1 w=0.500e-6 l=9.615e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 764 1092 0 0 {name=M2 l=1u w=6.7u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 764 1222 0 0 {name=MC2 l=0.5u w=44u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 764 1352 0 0 {name=MF2 l=2u w=130u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 784 1482 0 0 {name=RF2 w=0.500e-6 l=9.615e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1064 832 0 0 {name=RP1 w=0.500e-6 l=9.615e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1084 962 0 1 {name=MP1 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1084 1092 0 1 {name=MPC1 l=0.5u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1084 1222 0 1 {name=MFC1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1288 832 0 0 {name=RP2 w=0.500e-6 l=9.615e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1268 962 0 0 {name=MP2 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1268 1092 0 0 {name=MPC2 l=0.5u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1268 1222 0 0 {name=MFC2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -588 -160 0 1 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} -628 -130 0 0 {name=l2 sig_type=std_logic lab=track}
C {lab_pin.sym} -588 -100 0 1 {name=l3 sig_type=std_logic lab=iin}
C {lab_pin.sym} -528 -130 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -420 -100 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} -460 -130 0 0 {name=l6 sig_type=std_logic lab=trackb}
C {lab_pin.sym} -420 -160 0 1 {name=l7 sig_type=std_logic lab=iin}
C {lab_pin.sym} -360 -130 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -588 100 0 1 {name=l9 sig_type=std_logic lab=cx}
C {lab_pin.sym} -628 130 0 0 {name=l10 sig_type=std_logic lab=trackb}
C {lab_pin.sym} -588 160 0 1 {name=l11 sig_type=std_logic lab=iin}
C {lab_pin.sym} -528 130 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -420 160 0 1 {name=l13 sig_type=std_logic lab=cx}
C {lab_pin.sym} -460 130 0 0 {name=l14 sig_type=std_logic lab=track}
C {lab_pin.sym} -420 100 0 1 {name=l15 sig_type=std_logic lab=iin}
C {lab_pin.sym} -360 130 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -588 360 0 1 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} -628 390 0 0 {name=l18 sig_type=std_logic lab=trackb}
C {lab_pin.sym} -588 420 0 1 {name=l19 sig_type=std_logic lab=cxh}
C {lab_pin.sym} -528 390 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -420 420 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} -460 390 0 0 {name=l22 sig_type=std_logic lab=track}
C {lab_pin.sym} -420 360 0 1 {name=l23 sig_type=std_logic lab=cxh}
C {lab_pin.sym} -360 390 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -420 490 0 1 {name=l25 sig_type=std_logic lab=cxh}
C {lab_pin.sym} -420 550 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -40 -260 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -290 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 60 -260 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -40 -130 0 0 {name=l30 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 60 -130 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -40 0 0 0 {name=l32 sig_type=std_logic lab=g5}
C {lab_pin.sym} 60 0 0 1 {name=l33 sig_type=std_logic lab=se}
C {lab_pin.sym} -60 130 0 0 {name=l34 sig_type=std_logic lab=d5}
C {lab_pin.sym} -60 260 0 0 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 0 420 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -60 390 0 0 {name=l37 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 184 0 0 0 {name=l38 sig_type=std_logic lab=g7}
C {lab_pin.sym} 224 -30 0 1 {name=l39 sig_type=std_logic lab=se}
C {lab_pin.sym} 284 0 0 1 {name=l40 sig_type=std_logic lab=se}
C {lab_pin.sym} 284 130 0 1 {name=l41 sig_type=std_logic lab=d7}
C {lab_pin.sym} 284 260 0 1 {name=l42 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 224 420 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 284 390 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 100 0 1 {name=l45 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 160 0 1 {name=l46 sig_type=std_logic lab=g7}
C {lab_pin.sym} 840 -290 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 -130 0 0 {name=l48 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 900 -130 0 1 {name=l49 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 0 0 1 {name=l50 sig_type=std_logic lab=vref}
C {lab_pin.sym} 780 0 0 0 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 130 0 0 {name=l52 sig_type=std_logic lab=nb}
C {lab_pin.sym} 840 160 0 1 {name=l53 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 130 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1064 -290 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1024 -130 0 0 {name=l56 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1124 -130 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1024 0 0 0 {name=l58 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1064 30 0 1 {name=l59 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1124 0 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1232 230 0 1 {name=l61 sig_type=std_logic lab=x}
C {lab_pin.sym} 1232 290 0 1 {name=l62 sig_type=std_logic lab=xg}
C {lab_pin.sym} 1540 -160 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 -130 0 0 {name=l64 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1540 30 0 1 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1480 0 0 0 {name=l66 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1764 -160 0 1 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1824 -130 0 1 {name=l68 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1764 30 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1824 0 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1988 -160 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1928 -130 0 0 {name=l72 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1988 30 0 1 {name=l73 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1928 0 0 0 {name=l74 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2212 -160 0 1 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2272 -130 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2212 30 0 1 {name=l77 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2272 0 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -560 932 0 1 {name=l79 sig_type=std_logic lab=h1}
C {lab_pin.sym} -600 962 0 0 {name=l80 sig_type=std_logic lab=track}
C {lab_pin.sym} -560 992 0 1 {name=l81 sig_type=std_logic lab=s5}
C {lab_pin.sym} -500 962 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -404 962 0 0 {name=l83 sig_type=std_logic lab=trackb}
C {lab_pin.sym} -364 932 0 1 {name=l84 sig_type=std_logic lab=s5}
C {lab_pin.sym} -304 962 0 1 {name=l85 sig_type=std_logic lab=h1}
C {lab_pin.sym} -364 1122 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -112 932 0 1 {name=l87 sig_type=std_logic lab=h2}
C {lab_pin.sym} -152 962 0 0 {name=l88 sig_type=std_logic lab=track}
C {lab_pin.sym} -112 992 0 1 {name=l89 sig_type=std_logic lab=s7}
C {lab_pin.sym} -52 962 0 1 {name=l90 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 44 962 0 0 {name=l91 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 84 932 0 1 {name=l92 sig_type=std_logic lab=s7}
C {lab_pin.sym} 144 962 0 1 {name=l93 sig_type=std_logic lab=h2}
C {lab_pin.sym} 84 1122 0 1 {name=l94 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 832 0 0 {name=l95 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 560 802 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 832 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 962 0 0 {name=l98 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 620 962 0 1 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 520 1092 0 0 {name=l100 sig_type=std_logic lab=h1}
C {lab_pin.sym} 620 1092 0 1 {name=l101 sig_type=std_logic lab=ss}
C {lab_pin.sym} 500 1222 0 0 {name=l102 sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 1352 0 0 {name=l103 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 560 1512 0 1 {name=l104 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 744 1092 0 0 {name=l105 sig_type=std_logic lab=h2}
C {lab_pin.sym} 784 1062 0 1 {name=l106 sig_type=std_logic lab=ss}
C {lab_pin.sym} 844 1092 0 1 {name=l107 sig_type=std_logic lab=ss}
C {lab_pin.sym} 844 1222 0 1 {name=l108 sig_type=std_logic lab=d2}
C {lab_pin.sym} 844 1352 0 1 {name=l109 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 784 1512 0 1 {name=l110 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1064 802 0 1 {name=l111 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1004 962 0 0 {name=l112 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1004 1092 0 0 {name=l113 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1064 1252 0 1 {name=l114 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1004 1222 0 0 {name=l115 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1288 802 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1348 962 0 1 {name=l117 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1348 1092 0 1 {name=l118 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1288 1252 0 1 {name=l119 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1348 1222 0 1 {name=l120 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 0 -230 0 1 {name=l151 sig_type=std_logic lab=te1}
C {lab_pin.sym} 0 -100 0 1 {name=l152 sig_type=std_logic lab=se}
C {lab_pin.sym} 0 30 0 1 {name=l153 sig_type=std_logic lab=d5}
C {lab_pin.sym} 0 160 0 1 {name=l154 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 290 0 1 {name=l155 sig_type=std_logic lab=m5}
C {lab_pin.sym} 224 30 0 1 {name=l156 sig_type=std_logic lab=d7}
C {lab_pin.sym} 224 160 0 1 {name=l157 sig_type=std_logic lab=y7}
C {lab_pin.sym} 224 290 0 1 {name=l158 sig_type=std_logic lab=m7}
C {lab_pin.sym} 840 -230 0 1 {name=l159 sig_type=std_logic lab=b1}
C {lab_pin.sym} 840 -100 0 1 {name=l160 sig_type=std_logic lab=c1}
C {lab_pin.sym} 840 30 0 1 {name=l161 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1064 -230 0 1 {name=l162 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1064 -100 0 1 {name=l163 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1540 -100 0 1 {name=l164 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1764 -100 0 1 {name=l165 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1988 -100 0 1 {name=l166 sig_type=std_logic lab=g7}
C {lab_pin.sym} 2212 -100 0 1 {name=l167 sig_type=std_logic lab=s7}
C {lab_pin.sym} -364 992 0 1 {name=l168 sig_type=std_logic lab=h1}
C {lab_pin.sym} 84 992 0 1 {name=l169 sig_type=std_logic lab=h2}
C {lab_pin.sym} 560 862 0 1 {name=l170 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 560 992 0 1 {name=l171 sig_type=std_logic lab=ss}
C {lab_pin.sym} 560 1122 0 1 {name=l172 sig_type=std_logic lab=d1}
C {lab_pin.sym} 560 1252 0 1 {name=l173 sig_type=std_logic lab=f1}
C {lab_pin.sym} 560 1382 0 1 {name=l174 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 784 1122 0 1 {name=l175 sig_type=std_logic lab=d2}
C {lab_pin.sym} 784 1252 0 1 {name=l176 sig_type=std_logic lab=f2}
C {lab_pin.sym} 784 1382 0 1 {name=l177 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 1064 862 0 1 {name=l178 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1064 992 0 1 {name=l179 sig_type=std_logic lab=pq1}
C {lab_pin.sym} 1064 1122 0 1 {name=l180 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1288 862 0 1 {name=l181 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1288 992 0 1 {name=l182 sig_type=std_logic lab=pq2}
C {lab_pin.sym} 1288 1122 0 1 {name=l183 sig_type=std_logic lab=pm}
C {lab_pin.sym} 40 390 0 1 {name=l184 sig_type=std_logic lab=y7}
C {lab_pin.sym} 40 130 0 1 {name=l185 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 40 260 0 1 {name=l186 sig_type=std_logic lab=nmc}
C {lab_pin.sym} 1580 -130 0 1 {name=l187 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1580 0 0 1 {name=l188 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2028 -130 0 1 {name=l189 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2028 0 0 1 {name=l190 sig_type=std_logic lab=nb}
C {lab_pin.sym} 600 1222 0 1 {name=l191 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 600 1352 0 1 {name=l192 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1104 962 0 1 {name=l193 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1104 1092 0 1 {name=l194 sig_type=std_logic lab=pmc}
C {lab_pin.sym} 1104 1222 0 1 {name=l195 sig_type=std_logic lab=nfc}
