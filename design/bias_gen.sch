v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos mirror and self-biased cascodes} 0 -90 0 0 0.3 0.3 {}
T {start-up} 780 -90 0 0 0.3 0.3 {}
T {constant-gm core} 0 530 0 0 0.3 0.3 {}
T {rsil and rppd in series at about equal resistance to hold the core current flat from -20 to 85 C} 0 1060 0 0 0.3 0.3 {}
T {output sinks, 10 uA each, 10 um long so that the shared gate line starts fast} 0 1300 0 0 0.3 0.3 {}
T {ib4 and ib7 feed the dac references with 20 uA, at twice the gate and rppd area} 0 1340 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vssa}
C {opin.sym} -400 -140 0 0 {name=p3 lab=ib0}
C {opin.sym} -400 -110 0 0 {name=p4 lab=ib1}
C {opin.sym} -400 -80 0 0 {name=p5 lab=ib2}
C {opin.sym} -400 -50 0 0 {name=p6 lab=ib3}
C {opin.sym} -400 -20 0 0 {name=p7 lab=ib4}
C {opin.sym} -400 10 0 0 {name=p8 lab=ib5}
C {opin.sym} -400 40 0 0 {name=p9 lab=ib6}
C {opin.sym} -400 70 0 0 {name=p10 lab=ib7}
C {opin.sym} -400 100 0 0 {name=p11 lab=ib8}
C {opin.sym} -400 130 0 0 {name=p12 lab=ib9}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pd1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M3 l=2u w=320u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=pd3}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=M20 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=su}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M4 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=M5 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 200 0 0 {name=l22 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 280 170 0 1 {name=l23 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 280 200 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=M6 l=1u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l25 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 500 200 0 0 {name=l26 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 540 170 0 1 {name=l27 sig_type=std_logic lab=pd3}
C {lab_pin.sym} 540 200 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l29 sig_type=std_logic lab=su}
C {lab_pin.sym} 760 200 0 0 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 800 230 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 200 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R3 w=1u l=96u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l33 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 0 430 0 0 {name=l34 sig_type=std_logic lab=nb}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=R4 w=1u l=115u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 370 0 0 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 260 430 0 0 {name=l36 sig_type=std_logic lab=pcas}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=R5 w=4u l=60u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 370 0 0 {name=l37 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 520 430 0 0 {name=l38 sig_type=std_logic lab=nbo}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=M22 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l39 sig_type=std_logic lab=pb}
C {lab_pin.sym} 760 400 0 0 {name=l40 sig_type=std_logic lab=su}
C {lab_pin.sym} 800 430 0 1 {name=l41 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 400 0 1 {name=l42 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M7 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l43 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 600 0 0 {name=l44 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 20 630 0 1 {name=l45 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 20 600 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 600 0 0 {name=M8 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l47 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 240 600 0 0 {name=l48 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 280 630 0 1 {name=l49 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 280 600 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=M9 l=1u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l51 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 500 600 0 0 {name=l52 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 540 630 0 1 {name=l53 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 540 600 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M10 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l55 sig_type=std_logic lab=nd1}
C {lab_pin.sym} -20 800 0 0 {name=l56 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 830 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 800 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=M11 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l59 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 240 800 0 0 {name=l60 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 830 0 1 {name=l61 sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 800 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 800 0 0 {name=M12 l=10u w=640u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l63 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 500 800 0 0 {name=l64 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 540 830 0 1 {name=l65 sig_type=std_logic lab=sr}
C {lab_pin.sym} 540 800 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rsil.sym} 0 1000 0 0 {name=R1 w=1u l=700u model=rsil body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l67 sig_type=std_logic lab=sn}
C {lab_pin.sym} 0 1030 0 0 {name=l68 sig_type=std_logic lab=rmid}
C {sg13g2_pr/rppd.sym} 260 1000 0 0 {name=R2 w=1u l=18.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 970 0 0 {name=l69 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 260 1030 0 0 {name=l70 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=R6 w=32u l=380u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 0 {name=l71 sig_type=std_logic lab=sr}
C {lab_pin.sym} 520 1030 0 0 {name=l72 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l73 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 1230 0 0 {name=l74 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 260 1200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l75 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 260 1230 0 0 {name=l76 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 520 1200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 520 1230 0 0 {name=l78 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 780 1200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 1170 0 0 {name=l79 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 780 1230 0 0 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1040 1200 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 0 {name=l81 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 1040 1230 0 0 {name=l82 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1300 1200 0 0 {name=C6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l83 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 1300 1230 0 0 {name=l84 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1560 1200 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l85 sig_type=std_logic lab=su}
C {lab_pin.sym} 1560 1230 0 0 {name=l86 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M30 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l87 sig_type=std_logic lab=ib0}
C {lab_pin.sym} -20 1400 0 0 {name=l88 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 20 1430 0 1 {name=l89 sig_type=std_logic lab=od0}
C {lab_pin.sym} 20 1400 0 1 {name=l90 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1400 0 0 {name=M31 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l91 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 240 1400 0 0 {name=l92 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 280 1430 0 1 {name=l93 sig_type=std_logic lab=od1}
C {lab_pin.sym} 280 1400 0 1 {name=l94 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1400 0 0 {name=M32 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l95 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 500 1400 0 0 {name=l96 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 540 1430 0 1 {name=l97 sig_type=std_logic lab=od2}
C {lab_pin.sym} 540 1400 0 1 {name=l98 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1400 0 0 {name=M33 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l99 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 760 1400 0 0 {name=l100 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 800 1430 0 1 {name=l101 sig_type=std_logic lab=od3}
C {lab_pin.sym} 800 1400 0 1 {name=l102 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1400 0 0 {name=M34 l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l103 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 1020 1400 0 0 {name=l104 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 1060 1430 0 1 {name=l105 sig_type=std_logic lab=od4}
C {lab_pin.sym} 1060 1400 0 1 {name=l106 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1400 0 0 {name=M35 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l107 sig_type=std_logic lab=ib5}
C {lab_pin.sym} 1280 1400 0 0 {name=l108 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 1320 1430 0 1 {name=l109 sig_type=std_logic lab=od5}
C {lab_pin.sym} 1320 1400 0 1 {name=l110 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1400 0 0 {name=M36 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l111 sig_type=std_logic lab=ib6}
C {lab_pin.sym} 1540 1400 0 0 {name=l112 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 1580 1430 0 1 {name=l113 sig_type=std_logic lab=od6}
C {lab_pin.sym} 1580 1400 0 1 {name=l114 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1400 0 0 {name=M37 l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 1 {name=l115 sig_type=std_logic lab=ib7}
C {lab_pin.sym} 1800 1400 0 0 {name=l116 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 1840 1430 0 1 {name=l117 sig_type=std_logic lab=od7}
C {lab_pin.sym} 1840 1400 0 1 {name=l118 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1400 0 0 {name=M38 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l119 sig_type=std_logic lab=ib8}
C {lab_pin.sym} 2060 1400 0 0 {name=l120 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 2100 1430 0 1 {name=l121 sig_type=std_logic lab=od8}
C {lab_pin.sym} 2100 1400 0 1 {name=l122 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1400 0 0 {name=M39 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1370 0 1 {name=l123 sig_type=std_logic lab=ib9}
C {lab_pin.sym} 2320 1400 0 0 {name=l124 sig_type=std_logic lab=ncaso}
C {lab_pin.sym} 2360 1430 0 1 {name=l125 sig_type=std_logic lab=od9}
C {lab_pin.sym} 2360 1400 0 1 {name=l126 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=M40 l=10u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l127 sig_type=std_logic lab=od0}
C {lab_pin.sym} -20 1600 0 0 {name=l128 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 20 1630 0 1 {name=l129 sig_type=std_logic lab=os0}
C {lab_pin.sym} 20 1600 0 1 {name=l130 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1600 0 0 {name=M41 l=10u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l131 sig_type=std_logic lab=od1}
C {lab_pin.sym} 240 1600 0 0 {name=l132 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 280 1630 0 1 {name=l133 sig_type=std_logic lab=os1}
C {lab_pin.sym} 280 1600 0 1 {name=l134 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1600 0 0 {name=M42 l=10u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l135 sig_type=std_logic lab=od2}
C {lab_pin.sym} 500 1600 0 0 {name=l136 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 540 1630 0 1 {name=l137 sig_type=std_logic lab=os2}
C {lab_pin.sym} 540 1600 0 1 {name=l138 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1600 0 0 {name=M43 l=10u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l139 sig_type=std_logic lab=od3}
C {lab_pin.sym} 760 1600 0 0 {name=l140 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 800 1630 0 1 {name=l141 sig_type=std_logic lab=os3}
C {lab_pin.sym} 800 1600 0 1 {name=l142 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1600 0 0 {name=M44 l=10u w=160u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l143 sig_type=std_logic lab=od4}
C {lab_pin.sym} 1020 1600 0 0 {name=l144 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 1060 1630 0 1 {name=l145 sig_type=std_logic lab=os4}
C {lab_pin.sym} 1060 1600 0 1 {name=l146 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1600 0 0 {name=M45 l=10u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l147 sig_type=std_logic lab=od5}
C {lab_pin.sym} 1280 1600 0 0 {name=l148 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 1320 1630 0 1 {name=l149 sig_type=std_logic lab=os5}
C {lab_pin.sym} 1320 1600 0 1 {name=l150 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1600 0 0 {name=M46 l=10u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l151 sig_type=std_logic lab=od6}
C {lab_pin.sym} 1540 1600 0 0 {name=l152 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 1580 1630 0 1 {name=l153 sig_type=std_logic lab=os6}
C {lab_pin.sym} 1580 1600 0 1 {name=l154 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1600 0 0 {name=M47 l=10u w=160u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 1 {name=l155 sig_type=std_logic lab=od7}
C {lab_pin.sym} 1800 1600 0 0 {name=l156 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 1840 1630 0 1 {name=l157 sig_type=std_logic lab=os7}
C {lab_pin.sym} 1840 1600 0 1 {name=l158 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1600 0 0 {name=M48 l=10u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l159 sig_type=std_logic lab=od8}
C {lab_pin.sym} 2060 1600 0 0 {name=l160 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 2100 1630 0 1 {name=l161 sig_type=std_logic lab=os8}
C {lab_pin.sym} 2100 1600 0 1 {name=l162 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1600 0 0 {name=M49 l=10u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1570 0 1 {name=l163 sig_type=std_logic lab=od9}
C {lab_pin.sym} 2320 1600 0 0 {name=l164 sig_type=std_logic lab=nbo}
C {lab_pin.sym} 2360 1630 0 1 {name=l165 sig_type=std_logic lab=os9}
C {lab_pin.sym} 2360 1600 0 1 {name=l166 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R10 w=4u l=380u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l167 sig_type=std_logic lab=os0}
C {lab_pin.sym} 0 1830 0 0 {name=l168 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 260 1800 0 0 {name=R11 w=4u l=380u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1770 0 0 {name=l169 sig_type=std_logic lab=os1}
C {lab_pin.sym} 260 1830 0 0 {name=l170 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 520 1800 0 0 {name=R12 w=4u l=380u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1770 0 0 {name=l171 sig_type=std_logic lab=os2}
C {lab_pin.sym} 520 1830 0 0 {name=l172 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 780 1800 0 0 {name=R13 w=4u l=380u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1770 0 0 {name=l173 sig_type=std_logic lab=os3}
C {lab_pin.sym} 780 1830 0 0 {name=l174 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1040 1800 0 0 {name=R14 w=8u l=380u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1770 0 0 {name=l175 sig_type=std_logic lab=os4}
C {lab_pin.sym} 1040 1830 0 0 {name=l176 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1300 1800 0 0 {name=R15 w=4u l=380u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1770 0 0 {name=l177 sig_type=std_logic lab=os5}
C {lab_pin.sym} 1300 1830 0 0 {name=l178 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1560 1800 0 0 {name=R16 w=4u l=380u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1770 0 0 {name=l179 sig_type=std_logic lab=os6}
C {lab_pin.sym} 1560 1830 0 0 {name=l180 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1820 1800 0 0 {name=R17 w=8u l=380u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1770 0 0 {name=l181 sig_type=std_logic lab=os7}
C {lab_pin.sym} 1820 1830 0 0 {name=l182 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 2080 1800 0 0 {name=R18 w=4u l=380u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1770 0 0 {name=l183 sig_type=std_logic lab=os8}
C {lab_pin.sym} 2080 1830 0 0 {name=l184 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 2340 1800 0 0 {name=R19 w=4u l=380u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 1770 0 0 {name=l185 sig_type=std_logic lab=os9}
C {lab_pin.sym} 2340 1830 0 0 {name=l186 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l187 sig_type=std_logic lab=ib0}
C {lab_pin.sym} 0 2030 0 0 {name=l188 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 260 2000 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 1970 0 0 {name=l189 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 260 2030 0 0 {name=l190 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 520 2000 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l191 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 520 2030 0 0 {name=l192 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 780 2000 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 780 1970 0 0 {name=l193 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 780 2030 0 0 {name=l194 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1040 2000 0 0 {name=C14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 1970 0 0 {name=l195 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 1040 2030 0 0 {name=l196 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1300 2000 0 0 {name=C15 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 1970 0 0 {name=l197 sig_type=std_logic lab=ib5}
C {lab_pin.sym} 1300 2030 0 0 {name=l198 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1560 2000 0 0 {name=C16 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1560 1970 0 0 {name=l199 sig_type=std_logic lab=ib6}
C {lab_pin.sym} 1560 2030 0 0 {name=l200 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1820 2000 0 0 {name=C17 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 0 {name=l201 sig_type=std_logic lab=ib7}
C {lab_pin.sym} 1820 2030 0 0 {name=l202 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2080 2000 0 0 {name=C18 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2080 1970 0 0 {name=l203 sig_type=std_logic lab=ib8}
C {lab_pin.sym} 2080 2030 0 0 {name=l204 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2340 2000 0 0 {name=C19 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2340 1970 0 0 {name=l205 sig_type=std_logic lab=ib9}
C {lab_pin.sym} 2340 2030 0 0 {name=l206 sig_type=std_logic lab=vssa}
