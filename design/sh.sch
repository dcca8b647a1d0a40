v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=iin}
C {opin.sym} -400 -480 0 0 {name=p4 lab=iout}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=track}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=trackb}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=ibias}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=trim0}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=trim2}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=trim3}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=trim4}
T {bias from ibias} 0 -690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MB1 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -600 0 0 {name=MB1C l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -630 0 1 {name=l5 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 220 -600 0 0 {name=l6 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 260 -570 0 1 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 260 -600 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -600 0 0 {name=MB2 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -630 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 460 -600 0 0 {name=l10 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 500 -570 0 1 {name=l11 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 500 -600 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -600 0 0 {name=MN2 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -630 0 1 {name=l13 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 700 -600 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 -570 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 740 -600 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -600 0 0 {name=MB3 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -630 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 940 -600 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 -570 0 1 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 -600 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -600 0 0 {name=MN1 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 -600 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 -570 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 -600 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {mirror cascode bias} 0 -370 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=MB5 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -280 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -250 0 1 {name=l27 sig_type=std_logic lab=pb5}
C {lab_pin.sym} 20 -280 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -280 0 0 {name=MB5C l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -310 0 1 {name=l29 sig_type=std_logic lab=pb5}
C {lab_pin.sym} 220 -280 0 0 {name=l30 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 260 -250 0 1 {name=l31 sig_type=std_logic lab=nmc}
C {lab_pin.sym} 260 -280 0 1 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -280 0 0 {name=MN5 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -310 0 1 {name=l33 sig_type=std_logic lab=nmc}
C {lab_pin.sym} 460 -280 0 0 {name=l34 sig_type=std_logic lab=nmc}
C {lab_pin.sym} 500 -250 0 1 {name=l35 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 500 -280 0 1 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 720 -280 0 0 {name=RN5 w=0.500e-6 l=73.077e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -310 0 1 {name=l37 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 720 -250 0 1 {name=l38 sig_type=std_logic lab=vssa}
T {folding sink bias} 0 -50 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 40 0 0 {name=MB6 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 40 0 0 {name=l40 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 70 0 1 {name=l41 sig_type=std_logic lab=pb6}
C {lab_pin.sym} 20 40 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 40 0 0 {name=MB6C l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 10 0 1 {name=l43 sig_type=std_logic lab=pb6}
C {lab_pin.sym} 220 40 0 0 {name=l44 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 260 70 0 1 {name=l45 sig_type=std_logic lab=nf}
C {lab_pin.sym} 260 40 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 40 0 0 {name=MN6 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 10 0 1 {name=l47 sig_type=std_logic lab=nf}
C {lab_pin.sym} 460 40 0 0 {name=l48 sig_type=std_logic lab=nf}
C {lab_pin.sym} 500 70 0 1 {name=l49 sig_type=std_logic lab=rn6}
C {lab_pin.sym} 500 40 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 720 40 0 0 {name=RN6 w=0.500e-6 l=38.462e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 10 0 1 {name=l51 sig_type=std_logic lab=rn6}
C {lab_pin.sym} 720 70 0 1 {name=l52 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 40 0 0 {name=MB7 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 10 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 940 40 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 70 0 1 {name=l55 sig_type=std_logic lab=pb7}
C {lab_pin.sym} 980 40 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 40 0 0 {name=MB7C l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 10 0 1 {name=l57 sig_type=std_logic lab=pb7}
C {lab_pin.sym} 1180 40 0 0 {name=l58 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 1220 70 0 1 {name=l59 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 1220 40 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 40 0 0 {name=MN7 l=2u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 10 0 1 {name=l61 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 1420 40 0 0 {name=l62 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 1460 70 0 1 {name=l63 sig_type=std_logic lab=rn7}
C {lab_pin.sym} 1460 40 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1680 40 0 0 {name=RN7 w=0.500e-6 l=38.462e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 10 0 1 {name=l65 sig_type=std_logic lab=rn7}
C {lab_pin.sym} 1680 70 0 1 {name=l66 sig_type=std_logic lab=vssa}
T {output mirror cascode bias} 0 270 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=RP8 w=0.500e-6 l=76.923e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 1 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 390 0 1 {name=l68 sig_type=std_logic lab=rp8}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 360 0 0 {name=MP8 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 330 0 1 {name=l69 sig_type=std_logic lab=rp8}
C {lab_pin.sym} 220 360 0 0 {name=l70 sig_type=std_logic lab=pmc}
C {lab_pin.sym} 260 390 0 1 {name=l71 sig_type=std_logic lab=pmc}
C {lab_pin.sym} 260 360 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 360 0 0 {name=MN8 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 330 0 1 {name=l73 sig_type=std_logic lab=pmc}
C {lab_pin.sym} 460 360 0 0 {name=l74 sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 390 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 500 360 0 1 {name=l76 sig_type=std_logic lab=vssa}
T {pair cascode bias} 0 590 0 0 0.4 0.4 {}
T {a replica of the follower level sets the pair cascode gates, so the pair keeps its headroom as vdda moves} 0 620 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=RR1 w=0.500e-6 l=230.769e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 650 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 710 0 1 {name=l78 sig_type=std_logic lab=brp}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 680 0 0 {name=MHR l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 650 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 680 0 0 {name=l80 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 260 710 0 1 {name=l81 sig_type=std_logic lab=brp}
C {lab_pin.sym} 260 680 0 1 {name=l82 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 680 0 0 {name=MN9 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 650 0 1 {name=l83 sig_type=std_logic lab=brp}
C {lab_pin.sym} 460 680 0 0 {name=l84 sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 710 0 1 {name=l85 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 500 680 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 680 0 0 {name=MR1 l=0.45u w=10.67u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 650 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 700 680 0 0 {name=l88 sig_type=std_logic lab=brp}
C {lab_pin.sym} 740 710 0 1 {name=l89 sig_type=std_logic lab=grp}
C {lab_pin.sym} 740 680 0 1 {name=l90 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 960 680 0 0 {name=RR2 w=0.500e-6 l=61.538e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 650 0 1 {name=l91 sig_type=std_logic lab=grp}
C {lab_pin.sym} 960 710 0 1 {name=l92 sig_type=std_logic lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 680 0 0 {name=MN10 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 650 0 1 {name=l93 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1180 680 0 0 {name=l94 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 710 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 680 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {half-supply reference} 0 910 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RD1 w=0.500e-6 l=192.000e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 1030 0 1 {name=l98 sig_type=std_logic lab=vdiv}
C {sg13g2_pr/rppd.sym} 240 1000 0 0 {name=RD2 w=0.500e-6 l=192.000e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 970 0 1 {name=l99 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 240 1030 0 1 {name=l100 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 480 1000 0 0 {name=CD model=cap_cmim w=20.00e-6 l=20.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l101 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 480 1030 0 1 {name=l102 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 720 1000 0 0 {name=RF w=0.500e-6 l=96.000e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 970 0 1 {name=l103 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 720 1030 0 1 {name=l104 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 960 1000 0 0 {name=CF model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 970 0 1 {name=l105 sig_type=std_logic lab=vref}
C {lab_pin.sym} 960 1030 0 1 {name=l106 sig_type=std_logic lab=vssa}
T {i-v converter pair and mirror} 0 1230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MT1 l=2u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l107 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1320 0 0 {name=l108 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1350 0 1 {name=l109 sig_type=std_logic lab=te1}
C {lab_pin.sym} 20 1320 0 1 {name=l110 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 1320 0 0 {name=MT1C l=1u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1290 0 1 {name=l111 sig_type=std_logic lab=te1}
C {lab_pin.sym} 220 1320 0 0 {name=l112 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 260 1350 0 1 {name=l113 sig_type=std_logic lab=se}
C {lab_pin.sym} 260 1320 0 1 {name=l114 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1320 0 0 {name=M5 l=1u w=6.7u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1290 0 1 {name=l115 sig_type=std_logic lab=se}
C {lab_pin.sym} 460 1320 0 0 {name=l116 sig_type=std_logic lab=g5}
C {lab_pin.sym} 500 1350 0 1 {name=l117 sig_type=std_logic lab=d5}
C {lab_pin.sym} 500 1320 0 1 {name=l118 sig_type=std_logic lab=se}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1320 0 0 {name=M7 l=1u w=6.7u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l119 sig_type=std_logic lab=se}
C {lab_pin.sym} 700 1320 0 0 {name=l120 sig_type=std_logic lab=g7}
C {lab_pin.sym} 740 1350 0 1 {name=l121 sig_type=std_logic lab=d7}
C {lab_pin.sym} 740 1320 0 1 {name=l122 sig_type=std_logic lab=se}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1320 0 0 {name=MC5 l=0.5u w=44u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 1 {name=l123 sig_type=std_logic lab=d5}
C {lab_pin.sym} 940 1320 0 0 {name=l124 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 980 1350 0 1 {name=l125 sig_type=std_logic lab=x}
C {lab_pin.sym} 980 1320 0 1 {name=l126 sig_type=std_logic lab=d5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1320 0 0 {name=MC7 l=0.5u w=22u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 1 {name=l127 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1180 1320 0 0 {name=l128 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1220 1350 0 1 {name=l129 sig_type=std_logic lab=y7}
C {lab_pin.sym} 1220 1320 0 1 {name=l130 sig_type=std_logic lab=d7}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1320 0 0 {name=MM7C l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l131 sig_type=std_logic lab=y7}
C {lab_pin.sym} 1420 1320 0 0 {name=l132 sig_type=std_logic lab=nmc}
C {lab_pin.sym} 1460 1350 0 1 {name=l133 sig_type=std_logic lab=m7}
C {lab_pin.sym} 1460 1320 0 1 {name=l134 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1320 0 0 {name=MM7 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l135 sig_type=std_logic lab=m7}
C {lab_pin.sym} 1660 1320 0 0 {name=l136 sig_type=std_logic lab=y7}
C {lab_pin.sym} 1700 1350 0 1 {name=l137 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1700 1320 0 1 {name=l138 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1520 0 0 {name=MM5C l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l139 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 1520 0 0 {name=l140 sig_type=std_logic lab=nmc}
C {lab_pin.sym} 20 1550 0 1 {name=l141 sig_type=std_logic lab=m5}
C {lab_pin.sym} 20 1520 0 1 {name=l142 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1520 0 0 {name=MM5 l=0.5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1490 0 1 {name=l143 sig_type=std_logic lab=m5}
C {lab_pin.sym} 220 1520 0 0 {name=l144 sig_type=std_logic lab=y7}
C {lab_pin.sym} 260 1550 0 1 {name=l145 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 260 1520 0 1 {name=l146 sig_type=std_logic lab=vssa}
T {loop amplifier} 0 1750 0 0 0.4 0.4 {}
T {the rsil stub rw at the amplifier gate is where the loop is opened for the tian probes} 0 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1840 0 0 {name=MB21 l=0.5u w=100u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l147 sig_type=std_logic lab=c2}
C {lab_pin.sym} -20 1840 0 0 {name=l148 sig_type=std_logic lab=xg}
C {lab_pin.sym} 20 1870 0 1 {name=l149 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 1840 0 1 {name=l150 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rsil.sym} 240 1840 0 0 {name=RW w=1.000e-6 l=2.000e-6 model=rsil body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1810 0 1 {name=l151 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 1870 0 1 {name=l152 sig_type=std_logic lab=xg}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1840 0 0 {name=MB21C l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1810 0 1 {name=l153 sig_type=std_logic lab=b1}
C {lab_pin.sym} 460 1840 0 0 {name=l154 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 1870 0 1 {name=l155 sig_type=std_logic lab=c1}
C {lab_pin.sym} 500 1840 0 1 {name=l156 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1840 0 0 {name=MB22 l=0.5u w=100u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1810 0 1 {name=l157 sig_type=std_logic lab=c1}
C {lab_pin.sym} 700 1840 0 0 {name=l158 sig_type=std_logic lab=vref}
C {lab_pin.sym} 740 1870 0 1 {name=l159 sig_type=std_logic lab=sb}
C {lab_pin.sym} 740 1840 0 1 {name=l160 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1840 0 0 {name=MB22C l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1810 0 1 {name=l161 sig_type=std_logic lab=b2}
C {lab_pin.sym} 940 1840 0 0 {name=l162 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 1870 0 1 {name=l163 sig_type=std_logic lab=c2}
C {lab_pin.sym} 980 1840 0 1 {name=l164 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1840 0 0 {name=MBT l=2u w=264u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1810 0 1 {name=l165 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1180 1840 0 0 {name=l166 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 1870 0 1 {name=l167 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 1840 0 1 {name=l168 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1840 0 0 {name=MH1 l=0.5u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1810 0 1 {name=l169 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 1840 0 0 {name=l170 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1460 1870 0 1 {name=l171 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1460 1840 0 1 {name=l172 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1840 0 0 {name=MH2 l=0.5u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1810 0 1 {name=l173 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1660 1840 0 0 {name=l174 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 1870 0 1 {name=l175 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1700 1840 0 1 {name=l176 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rppd.sym} 0 2040 0 0 {name=RB1 w=0.500e-6 l=38.462e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2010 0 1 {name=l177 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 2070 0 1 {name=l178 sig_type=std_logic lab=b1}
C {sg13g2_pr/rppd.sym} 240 2040 0 0 {name=RB2 w=0.500e-6 l=38.462e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 2010 0 1 {name=l179 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 2070 0 1 {name=l180 sig_type=std_logic lab=b2}
T {followers m9 m10} 0 2270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2360 0 0 {name=M9 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l181 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2360 0 0 {name=l182 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 2390 0 1 {name=l183 sig_type=std_logic lab=g5}
C {lab_pin.sym} 20 2360 0 1 {name=l184 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2360 0 0 {name=MS9 l=1u w=165u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2330 0 1 {name=l185 sig_type=std_logic lab=g5}
C {lab_pin.sym} 220 2360 0 0 {name=l186 sig_type=std_logic lab=nb}
C {lab_pin.sym} 260 2390 0 1 {name=l187 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 260 2360 0 1 {name=l188 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2360 0 0 {name=M10 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2330 0 1 {name=l189 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 460 2360 0 0 {name=l190 sig_type=std_logic lab=b2}
C {lab_pin.sym} 500 2390 0 1 {name=l191 sig_type=std_logic lab=g7}
C {lab_pin.sym} 500 2360 0 1 {name=l192 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2360 0 0 {name=MS10 l=1u w=165u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2330 0 1 {name=l193 sig_type=std_logic lab=g7}
C {lab_pin.sym} 700 2360 0 0 {name=l194 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 2390 0 1 {name=l195 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 740 2360 0 1 {name=l196 sig_type=std_logic lab=vssa}
T {hold followers m11 m12} 0 2590 0 0 0.4 0.4 {}
T {separate followers drive the hold capacitors to keep their load out of the converter loop} 0 2620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2680 0 0 {name=M11 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2650 0 1 {name=l197 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 2680 0 0 {name=l198 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 2710 0 1 {name=l199 sig_type=std_logic lab=s5}
C {lab_pin.sym} 20 2680 0 1 {name=l200 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2680 0 0 {name=MS11 l=1u w=165u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2650 0 1 {name=l201 sig_type=std_logic lab=s5}
C {lab_pin.sym} 220 2680 0 0 {name=l202 sig_type=std_logic lab=nb}
C {lab_pin.sym} 260 2710 0 1 {name=l203 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 260 2680 0 1 {name=l204 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2680 0 0 {name=M12 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2650 0 1 {name=l205 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 460 2680 0 0 {name=l206 sig_type=std_logic lab=b2}
C {lab_pin.sym} 500 2710 0 1 {name=l207 sig_type=std_logic lab=s7}
C {lab_pin.sym} 500 2680 0 1 {name=l208 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2680 0 0 {name=MS12 l=1u w=165u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2650 0 1 {name=l209 sig_type=std_logic lab=s7}
C {lab_pin.sym} 700 2680 0 0 {name=l210 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 2710 0 1 {name=l211 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 740 2680 0 1 {name=l212 sig_type=std_logic lab=vssa}
T {compensation} 0 2910 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CX model=cap_cmim w=32.00e-6 l=32.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 1 {name=l213 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 3030 0 1 {name=l214 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 240 3000 0 0 {name=CC model=cap_cmim w=13.00e-6 l=13.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2970 0 1 {name=l215 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 3030 0 1 {name=l216 sig_type=std_logic lab=g7}
T {input steering} 0 3230 0 0 0.4 0.4 {}
T {in hold the input current is dumped into a class-ab clamp at vdda/2, so an overload never reaches the converter} 0 3260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3320 0 0 {name=MSIN l=0.5u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 1 {name=l217 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 3320 0 0 {name=l218 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 3350 0 1 {name=l219 sig_type=std_logic lab=iin}
C {lab_pin.sym} 20 3320 0 1 {name=l220 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 3320 0 0 {name=MSIP l=0.5u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 3290 0 1 {name=l221 sig_type=std_logic lab=iin}
C {lab_pin.sym} 220 3320 0 0 {name=l222 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 260 3350 0 1 {name=l223 sig_type=std_logic lab=x}
C {lab_pin.sym} 260 3320 0 1 {name=l224 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 3320 0 0 {name=MSDN l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3290 0 1 {name=l225 sig_type=std_logic lab=cx}
C {lab_pin.sym} 460 3320 0 0 {name=l226 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 500 3350 0 1 {name=l227 sig_type=std_logic lab=iin}
C {lab_pin.sym} 500 3320 0 1 {name=l228 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 3320 0 0 {name=MSDP l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3290 0 1 {name=l229 sig_type=std_logic lab=iin}
C {lab_pin.sym} 700 3320 0 0 {name=l230 sig_type=std_logic lab=track}
C {lab_pin.sym} 740 3350 0 1 {name=l231 sig_type=std_logic lab=cx}
C {lab_pin.sym} 740 3320 0 1 {name=l232 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 3320 0 0 {name=MDP1 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3290 0 1 {name=l233 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 940 3320 0 0 {name=l234 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 3350 0 1 {name=l235 sig_type=std_logic lab=dn}
C {lab_pin.sym} 980 3320 0 1 {name=l236 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3320 0 0 {name=MDN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3290 0 1 {name=l237 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1180 3320 0 0 {name=l238 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1220 3350 0 1 {name=l239 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 1220 3320 0 1 {name=l240 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 3320 0 0 {name=MDP2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3290 0 1 {name=l241 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 1420 3320 0 0 {name=l242 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1460 3350 0 1 {name=l243 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1460 3320 0 1 {name=l244 sig_type=std_logic lab=vdiv}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3320 0 0 {name=MDN2 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3290 0 1 {name=l245 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1660 3320 0 0 {name=l246 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 3350 0 1 {name=l247 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1700 3320 0 1 {name=l248 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3520 0 0 {name=MDN3 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3490 0 1 {name=l249 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 3520 0 0 {name=l250 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 3550 0 1 {name=l251 sig_type=std_logic lab=cx}
C {lab_pin.sym} 20 3520 0 1 {name=l252 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 3520 0 0 {name=MDP3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 3490 0 1 {name=l253 sig_type=std_logic lab=cx}
C {lab_pin.sym} 220 3520 0 0 {name=l254 sig_type=std_logic lab=dp}
C {lab_pin.sym} 260 3550 0 1 {name=l255 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 260 3520 0 1 {name=l256 sig_type=std_logic lab=cx}
T {sampling switches and hold capacitors} 0 3750 0 0 0.4 0.4 {}
T {the pmos halves have their wells on the hold side to keep both halves on at ss_cold} 0 3780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3840 0 0 {name=MTN1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 1 {name=l257 sig_type=std_logic lab=h1}
C {lab_pin.sym} -20 3840 0 0 {name=l258 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 3870 0 1 {name=l259 sig_type=std_logic lab=s5}
C {lab_pin.sym} 20 3840 0 1 {name=l260 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 3840 0 0 {name=MTP1 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 3810 0 1 {name=l261 sig_type=std_logic lab=s5}
C {lab_pin.sym} 220 3840 0 0 {name=l262 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 260 3870 0 1 {name=l263 sig_type=std_logic lab=h1}
C {lab_pin.sym} 260 3840 0 1 {name=l264 sig_type=std_logic lab=h1}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 3840 0 0 {name=MTN2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3810 0 1 {name=l265 sig_type=std_logic lab=h2}
C {lab_pin.sym} 460 3840 0 0 {name=l266 sig_type=std_logic lab=track}
C {lab_pin.sym} 500 3870 0 1 {name=l267 sig_type=std_logic lab=s7}
C {lab_pin.sym} 500 3840 0 1 {name=l268 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 3840 0 0 {name=MTP2 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3810 0 1 {name=l269 sig_type=std_logic lab=s7}
C {lab_pin.sym} 700 3840 0 0 {name=l270 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 740 3870 0 1 {name=l271 sig_type=std_logic lab=h2}
C {lab_pin.sym} 740 3840 0 1 {name=l272 sig_type=std_logic lab=h2}
C {sg13g2_pr/cap_cmim.sym} 960 3840 0 0 {name=C1 model=cap_cmim w=25.80e-6 l=25.80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 3810 0 1 {name=l273 sig_type=std_logic lab=h1}
C {lab_pin.sym} 960 3870 0 1 {name=l274 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1200 3840 0 0 {name=C2 model=cap_cmim w=25.80e-6 l=25.80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3810 0 1 {name=l275 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1200 3870 0 1 {name=l276 sig_type=std_logic lab=vssa}
T {output pair m1 m2} 0 4070 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4160 0 0 {name=MT2 l=2u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l277 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 4160 0 0 {name=l278 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 4190 0 1 {name=l279 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 20 4160 0 1 {name=l280 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 4160 0 0 {name=MT2C l=1u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 4130 0 1 {name=l281 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 220 4160 0 0 {name=l282 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 260 4190 0 1 {name=l283 sig_type=std_logic lab=ss}
C {lab_pin.sym} 260 4160 0 1 {name=l284 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 4160 0 0 {name=M1 l=1u w=6.7u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 4130 0 1 {name=l285 sig_type=std_logic lab=ss}
C {lab_pin.sym} 460 4160 0 0 {name=l286 sig_type=std_logic lab=h1}
C {lab_pin.sym} 500 4190 0 1 {name=l287 sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 4160 0 1 {name=l288 sig_type=std_logic lab=ss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 4160 0 0 {name=M2 l=1u w=6.7u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 4130 0 1 {name=l289 sig_type=std_logic lab=ss}
C {lab_pin.sym} 700 4160 0 0 {name=l290 sig_type=std_logic lab=h2}
C {lab_pin.sym} 740 4190 0 1 {name=l291 sig_type=std_logic lab=d2}
C {lab_pin.sym} 740 4160 0 1 {name=l292 sig_type=std_logic lab=ss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 4160 0 0 {name=MC1 l=0.5u w=44u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 4130 0 1 {name=l293 sig_type=std_logic lab=d1}
C {lab_pin.sym} 940 4160 0 0 {name=l294 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 980 4190 0 1 {name=l295 sig_type=std_logic lab=f1}
C {lab_pin.sym} 980 4160 0 1 {name=l296 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4160 0 0 {name=MC2 l=0.5u w=44u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4130 0 1 {name=l297 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1180 4160 0 0 {name=l298 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1220 4190 0 1 {name=l299 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1220 4160 0 1 {name=l300 sig_type=std_logic lab=d2}
T {folded cascode output} 0 4390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4480 0 0 {name=MF1 l=2u w=130u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4450 0 1 {name=l301 sig_type=std_logic lab=f1}
C {lab_pin.sym} -20 4480 0 0 {name=l302 sig_type=std_logic lab=nf}
C {lab_pin.sym} 20 4510 0 1 {name=l303 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 20 4480 0 1 {name=l304 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 240 4480 0 0 {name=RF1 w=0.500e-6 l=9.615e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 4450 0 1 {name=l305 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 240 4510 0 1 {name=l306 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 4480 0 0 {name=MF2 l=2u w=130u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 4450 0 1 {name=l307 sig_type=std_logic lab=f2}
C {lab_pin.sym} 460 4480 0 0 {name=l308 sig_type=std_logic lab=nf}
C {lab_pin.sym} 500 4510 0 1 {name=l309 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 500 4480 0 1 {name=l310 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 720 4480 0 0 {name=RF2 w=0.500e-6 l=9.615e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 4450 0 1 {name=l311 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 720 4510 0 1 {name=l312 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 4480 0 0 {name=MFC1 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4450 0 1 {name=l313 sig_type=std_logic lab=iout}
C {lab_pin.sym} 940 4480 0 0 {name=l314 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 980 4510 0 1 {name=l315 sig_type=std_logic lab=f1}
C {lab_pin.sym} 980 4480 0 1 {name=l316 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4480 0 0 {name=MFC2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4450 0 1 {name=l317 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1180 4480 0 0 {name=l318 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 1220 4510 0 1 {name=l319 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1220 4480 0 1 {name=l320 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1440 4480 0 0 {name=RP1 w=0.500e-6 l=9.615e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 4450 0 1 {name=l321 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1440 4510 0 1 {name=l322 sig_type=std_logic lab=rp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4480 0 0 {name=MP1 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4450 0 1 {name=l323 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1660 4480 0 0 {name=l324 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1700 4510 0 1 {name=l325 sig_type=std_logic lab=pq1}
C {lab_pin.sym} 1700 4480 0 1 {name=l326 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4680 0 0 {name=MPC1 l=0.5u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4650 0 1 {name=l327 sig_type=std_logic lab=pq1}
C {lab_pin.sym} -20 4680 0 0 {name=l328 sig_type=std_logic lab=pmc}
C {lab_pin.sym} 20 4710 0 1 {name=l329 sig_type=std_logic lab=iout}
C {lab_pin.sym} 20 4680 0 1 {name=l330 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rppd.sym} 240 4680 0 0 {name=RP2 w=0.500e-6 l=9.615e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 4650 0 1 {name=l331 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 4710 0 1 {name=l332 sig_type=std_logic lab=rp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 4680 0 0 {name=MP2 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 4650 0 1 {name=l333 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 460 4680 0 0 {name=l334 sig_type=std_logic lab=pm}
C {lab_pin.sym} 500 4710 0 1 {name=l335 sig_type=std_logic lab=pq2}
C {lab_pin.sym} 500 4680 0 1 {name=l336 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 4680 0 0 {name=MPC2 l=0.5u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 4650 0 1 {name=l337 sig_type=std_logic lab=pq2}
C {lab_pin.sym} 700 4680 0 0 {name=l338 sig_type=std_logic lab=pmc}
C {lab_pin.sym} 740 4710 0 1 {name=l339 sig_type=std_logic lab=pm}
C {lab_pin.sym} 740 4680 0 1 {name=l340 sig_type=std_logic lab=vdda}
T {gain trim} 0 4910 0 0 0.4 0.4 {}
T {each step adds 0.4 % to 2is, the msb sinks 16 steps, so the code is two's complement} 0 4940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5000 0 0 {name=MTR0 l=2u w=0.99u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4970 0 1 {name=l341 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 5000 0 0 {name=l342 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 5030 0 1 {name=l343 sig_type=std_logic lab=tq0}
C {lab_pin.sym} 20 5000 0 1 {name=l344 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 5000 0 0 {name=MTS0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 4970 0 1 {name=l345 sig_type=std_logic lab=tq0}
C {lab_pin.sym} 220 5000 0 0 {name=l346 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 260 5030 0 1 {name=l347 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 260 5000 0 1 {name=l348 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 5000 0 0 {name=MTR1 l=2u w=1.98u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 4970 0 1 {name=l349 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 460 5000 0 0 {name=l350 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 500 5030 0 1 {name=l351 sig_type=std_logic lab=tq1}
C {lab_pin.sym} 500 5000 0 1 {name=l352 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 5000 0 0 {name=MTS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 4970 0 1 {name=l353 sig_type=std_logic lab=tq1}
C {lab_pin.sym} 700 5000 0 0 {name=l354 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 740 5030 0 1 {name=l355 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 740 5000 0 1 {name=l356 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 5000 0 0 {name=MTR2 l=2u w=3.96u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 4970 0 1 {name=l357 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 940 5000 0 0 {name=l358 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 5030 0 1 {name=l359 sig_type=std_logic lab=tq2}
C {lab_pin.sym} 980 5000 0 1 {name=l360 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 5000 0 0 {name=MTS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4970 0 1 {name=l361 sig_type=std_logic lab=tq2}
C {lab_pin.sym} 1180 5000 0 0 {name=l362 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1220 5030 0 1 {name=l363 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1220 5000 0 1 {name=l364 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 5000 0 0 {name=MTR3 l=2u w=7.92u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 4970 0 1 {name=l365 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 5000 0 0 {name=l366 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1460 5030 0 1 {name=l367 sig_type=std_logic lab=tq3}
C {lab_pin.sym} 1460 5000 0 1 {name=l368 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 5000 0 0 {name=MTS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4970 0 1 {name=l369 sig_type=std_logic lab=tq3}
C {lab_pin.sym} 1660 5000 0 0 {name=l370 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1700 5030 0 1 {name=l371 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1700 5000 0 1 {name=l372 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5200 0 0 {name=MTR4 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5170 0 1 {name=l373 sig_type=std_logic lab=tq4}
C {lab_pin.sym} -20 5200 0 0 {name=l374 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 5230 0 1 {name=l375 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 5200 0 1 {name=l376 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 5200 0 0 {name=MTS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 5170 0 1 {name=l377 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 220 5200 0 0 {name=l378 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 260 5230 0 1 {name=l379 sig_type=std_logic lab=tq4}
C {lab_pin.sym} 260 5200 0 1 {name=l380 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 5200 0 0 {name=MI0P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 5170 0 1 {name=l381 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 460 5200 0 0 {name=l382 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 500 5230 0 1 {name=l383 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 500 5200 0 1 {name=l384 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 5200 0 0 {name=MI0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 5170 0 1 {name=l385 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 700 5200 0 0 {name=l386 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 740 5230 0 1 {name=l387 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 740 5200 0 1 {name=l388 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 5200 0 0 {name=MI1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 5170 0 1 {name=l389 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 940 5200 0 0 {name=l390 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 980 5230 0 1 {name=l391 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 980 5200 0 1 {name=l392 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5200 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5170 0 1 {name=l393 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1180 5200 0 0 {name=l394 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1220 5230 0 1 {name=l395 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 5200 0 1 {name=l396 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 5200 0 0 {name=MI2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 5170 0 1 {name=l397 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 5200 0 0 {name=l398 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1460 5230 0 1 {name=l399 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1460 5200 0 1 {name=l400 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5200 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5170 0 1 {name=l401 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1660 5200 0 0 {name=l402 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1700 5230 0 1 {name=l403 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1700 5200 0 1 {name=l404 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5400 0 0 {name=MI3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5370 0 1 {name=l405 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 5400 0 0 {name=l406 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 20 5430 0 1 {name=l407 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 20 5400 0 1 {name=l408 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 5400 0 0 {name=MI3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 5370 0 1 {name=l409 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 220 5400 0 0 {name=l410 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 260 5430 0 1 {name=l411 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 260 5400 0 1 {name=l412 sig_type=std_logic lab=vssa}
T {bias decoupling} 0 5630 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 5720 0 0 {name=CB1 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 5690 0 1 {name=l413 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 0 5750 0 1 {name=l414 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 240 5720 0 0 {name=CB2 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 5690 0 1 {name=l415 sig_type=std_logic lab=nmc}
C {lab_pin.sym} 240 5750 0 1 {name=l416 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 480 5720 0 0 {name=CB3 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 5690 0 1 {name=l417 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 480 5750 0 1 {name=l418 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 720 5720 0 0 {name=CB4 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 5690 0 1 {name=l419 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 5750 0 1 {name=l420 sig_type=std_logic lab=pmc}
C {sg13g2_pr/cap_cmim.sym} 960 5720 0 0 {name=CB5 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 5690 0 1 {name=l421 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 960 5750 0 1 {name=l422 sig_type=std_logic lab=pbc}
C {sg13g2_pr/cap_cmim.sym} 1200 5720 0 0 {name=CB6 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 5690 0 1 {name=l423 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1200 5750 0 1 {name=l424 sig_type=std_logic lab=dn}
C {sg13g2_pr/cap_cmim.sym} 1440 5720 0 0 {name=CB7 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 5690 0 1 {name=l425 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1440 5750 0 1 {name=l426 sig_type=std_logic lab=vssa}
T {estimated wire loads} 0 5950 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 6040 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 6010 0 1 {name=l427 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 6070 0 1 {name=l428 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 240 6040 0 0 {name=CW15 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 240 6010 0 1 {name=l429 sig_type=std_logic lab=iin}
C {lab_pin.sym} 240 6070 0 1 {name=l430 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 480 6040 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 480 6010 0 1 {name=l431 sig_type=std_logic lab=g5}
C {lab_pin.sym} 480 6070 0 1 {name=l432 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 720 6040 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 720 6010 0 1 {name=l433 sig_type=std_logic lab=g7}
C {lab_pin.sym} 720 6070 0 1 {name=l434 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 960 6040 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 6010 0 1 {name=l435 sig_type=std_logic lab=h1}
C {lab_pin.sym} 960 6070 0 1 {name=l436 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 6040 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 6010 0 1 {name=l437 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1200 6070 0 1 {name=l438 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1440 6040 0 0 {name=CW16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1440 6010 0 1 {name=l439 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1440 6070 0 1 {name=l440 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1680 6040 0 0 {name=CW17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 6010 0 1 {name=l441 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1680 6070 0 1 {name=l442 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 6240 0 0 {name=CW6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 6210 0 1 {name=l443 sig_type=std_logic lab=iout}
C {lab_pin.sym} 0 6270 0 1 {name=l444 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 240 6240 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 6210 0 1 {name=l445 sig_type=std_logic lab=b1}
C {lab_pin.sym} 240 6270 0 1 {name=l446 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 480 6240 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 6210 0 1 {name=l447 sig_type=std_logic lab=b2}
C {lab_pin.sym} 480 6270 0 1 {name=l448 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 720 6240 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 6210 0 1 {name=l449 sig_type=std_logic lab=y7}
C {lab_pin.sym} 720 6270 0 1 {name=l450 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 960 6240 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 6210 0 1 {name=l451 sig_type=std_logic lab=f1}
C {lab_pin.sym} 960 6270 0 1 {name=l452 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 6240 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 6210 0 1 {name=l453 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1200 6270 0 1 {name=l454 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1440 6240 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 6210 0 1 {name=l455 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1440 6270 0 1 {name=l456 sig_type=std_logic lab=vssa}
