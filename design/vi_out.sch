v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local bias} 0 -90 0 0 0.3 0.3 {}
T {follower, 25 kOhm rsil to vcm, degenerated bias sink} 0 530 0 0 0.3 0.3 {}
T {rsil 1.1 % long to cancel the gain added by the fb sink output conductance} 0 670 0 0 0.3 0.3 {}
T {output mirror} 0 730 0 0 0.3 0.3 {}
T {bias subtraction} 0 1330 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=fb}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 -50 0 0 {name=p6 lab=iout}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M3 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M4 l=8u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M5 l=8u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l21 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 240 200 0 0 {name=l22 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 280 230 0 1 {name=l23 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 280 200 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l25 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 500 200 0 0 {name=l26 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 540 170 0 1 {name=l27 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 540 200 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=2u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l29 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 0 430 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=R2 w=2u l=570u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 370 0 0 {name=l31 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 260 430 0 0 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 520 400 0 0 {name=R3 w=2u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 370 0 0 {name=l33 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 520 430 0 0 {name=l34 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=R4 w=2u l=60u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 430 0 0 {name=l36 sig_type=std_logic lab=sp3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M8 l=1u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=drain}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rsil.sym} 260 600 0 0 {name=R5 w=1u l=3647u model=rsil body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l41 sig_type=std_logic lab=fb}
C {lab_pin.sym} 260 630 0 0 {name=l42 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=M9 l=8u w=240u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l43 sig_type=std_logic lab=fb}
C {lab_pin.sym} 500 600 0 0 {name=l44 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 630 0 1 {name=l45 sig_type=std_logic lab=sf}
C {lab_pin.sym} 540 600 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=R6 w=6u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 0 {name=l47 sig_type=std_logic lab=sf}
C {lab_pin.sym} 780 630 0 0 {name=l48 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R7 w=2u l=30u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 830 0 0 {name=l50 sig_type=std_logic lab=sp1}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=R8 w=2u l=30u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 260 830 0 0 {name=l52 sig_type=std_logic lab=sp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M10 l=1u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l53 sig_type=std_logic lab=pd1}
C {lab_pin.sym} -20 1000 0 0 {name=l54 sig_type=std_logic lab=drain}
C {lab_pin.sym} 20 970 0 1 {name=l55 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 20 1000 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1000 0 0 {name=M11 l=1u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1030 0 1 {name=l57 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 240 1000 0 0 {name=l58 sig_type=std_logic lab=drain}
C {lab_pin.sym} 280 970 0 1 {name=l59 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 280 1000 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M12 l=1u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l61 sig_type=std_logic lab=drain}
C {lab_pin.sym} -20 1200 0 0 {name=l62 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 1170 0 1 {name=l63 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 20 1200 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1200 0 0 {name=M13 l=1u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1230 0 1 {name=l65 sig_type=std_logic lab=iout}
C {lab_pin.sym} 240 1200 0 0 {name=l66 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 280 1170 0 1 {name=l67 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 280 1200 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M14 l=1u w=60u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l69 sig_type=std_logic lab=iout}
C {lab_pin.sym} -20 1400 0 0 {name=l70 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 20 1430 0 1 {name=l71 sig_type=std_logic lab=sd}
C {lab_pin.sym} 20 1400 0 1 {name=l72 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=M15 l=8u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l73 sig_type=std_logic lab=sd}
C {lab_pin.sym} -20 1600 0 0 {name=l74 sig_type=std_logic lab=nsinkf}
C {lab_pin.sym} 20 1630 0 1 {name=l75 sig_type=std_logic lab=ss}
C {lab_pin.sym} 20 1600 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 260 1600 0 0 {name=R9 w=2u l=127u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1570 0 0 {name=l77 sig_type=std_logic lab=ss}
C {lab_pin.sym} 260 1630 0 0 {name=l78 sig_type=std_logic lab=vssa}
T {output sink on its own filtered bias, long and narrow so that its gate capacitance does not bypass R9 in band} 520 1530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1600 0 0 {name=M16 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1630 0 1 {name=l93 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 500 1600 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 1570 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 1600 0 1 {name=l96 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1600 0 0 {name=M17 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l97 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 760 1600 0 0 {name=l98 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 800 1630 0 1 {name=l99 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 800 1600 0 1 {name=l100 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1040 1600 0 0 {name=R10 w=2u l=381u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1570 0 0 {name=l101 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 1040 1630 0 0 {name=l102 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1300 1600 0 0 {name=R11 w=0.5u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l103 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 1300 1630 0 0 {name=l104 sig_type=std_logic lab=nsinkf}
C {sg13g2_pr/cap_cmim.sym} 1560 1600 0 0 {name=CG model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 0 {name=l105 sig_type=std_logic lab=nsinkf}
C {lab_pin.sym} 1560 1630 0 0 {name=l106 sig_type=std_logic lab=vssa}
T {CF puts the mirror input pole near 30 MHz, which band-limits the follower, sink and rsil noise} 520 1130 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1200 0 0 {name=CF model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l107 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1560 1230 0 0 {name=l108 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l79 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 1830 0 0 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 260 1800 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 260 1770 0 0 {name=l81 sig_type=std_logic lab=drain}
C {lab_pin.sym} 260 1830 0 0 {name=l82 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 520 1800 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l83 sig_type=std_logic lab=iout}
C {lab_pin.sym} 520 1830 0 0 {name=l84 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 780 1800 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 1770 0 0 {name=l85 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 780 1830 0 0 {name=l86 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1040 1800 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=l87 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1040 1830 0 0 {name=l88 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1300 1800 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l89 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1300 1830 0 0 {name=l90 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1560 1800 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l91 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1560 1830 0 0 {name=l92 sig_type=std_logic lab=vssa}
