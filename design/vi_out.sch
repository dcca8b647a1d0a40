v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=vdda}
N -600 -500 -540 -500 {lab=vdda}
C {lab_pin.sym} -540 -500 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {iopin.sym} -600 -460 0 0 {name=p2 lab=vssa}
N -600 -460 -540 -460 {lab=vssa}
C {lab_pin.sym} -540 -460 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=gate}
N -600 -420 -540 -420 {lab=gate}
C {lab_pin.sym} -540 -420 0 1 {name=l3 sig_type=std_logic lab=gate}
C {iopin.sym} -600 -380 0 0 {name=p4 lab=fb}
N -600 -380 -540 -380 {lab=fb}
C {lab_pin.sym} -540 -380 0 1 {name=l4 sig_type=std_logic lab=fb}
C {iopin.sym} -600 -340 0 0 {name=p5 lab=vcm}
N -600 -340 -540 -340 {lab=vcm}
C {lab_pin.sym} -540 -340 0 1 {name=l5 sig_type=std_logic lab=vcm}
C {opin.sym} -600 -300 0 0 {name=p6 lab=iout}
N -600 -300 -540 -300 {lab=iout}
C {lab_pin.sym} -540 -300 0 1 {name=l6 sig_type=std_logic lab=iout}
C {ipin.sym} -600 -260 0 0 {name=p7 lab=ibias}
N -600 -260 -540 -260 {lab=ibias}
C {lab_pin.sym} -540 -260 0 1 {name=l7 sig_type=std_logic lab=ibias}
T {local bias} -100 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=vdda}
N 20 -530 20 -600 {lab=vdda}
N -20 -500 -20 -440 {lab=ibias}
N 20 -470 20 -400 {lab=ibias}
N -20 -440 20 -440 {lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=M2 l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -500 0 1 {name=l9 sig_type=std_logic lab=vdda}
N 220 -530 220 -600 {lab=vdda}
N 180 -500 180 -440 {lab=ibias}
N 220 -470 220 -400 {lab=nbias}
C {lab_pin.sym} 220 -400 0 1 {name=l10 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=M3 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -500 0 1 {name=l11 sig_type=std_logic lab=vdda}
N 420 -530 420 -600 {lab=vdda}
N 380 -500 380 -440 {lab=ibias}
N 420 -470 420 -400 {lab=ncas}
C {lab_pin.sym} 420 -400 0 1 {name=l12 sig_type=std_logic lab=ncas}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=M16 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -500 0 1 {name=l13 sig_type=std_logic lab=vdda}
N 620 -530 620 -600 {lab=vdda}
N 580 -500 580 -440 {lab=ibias}
N 620 -470 620 -400 {lab=nsink}
C {lab_pin.sym} 620 -400 0 1 {name=l14 sig_type=std_logic lab=nsink}
N -20 -440 -20 -420 {lab=ibias}
N -20 -420 580 -420 {lab=ibias}
N 180 -440 180 -420 {lab=ibias}
N 380 -440 380 -420 {lab=ibias}
N 580 -440 580 -420 {lab=ibias}
N 20 -440 20 -420 {lab=ibias}
C {lab_pin.sym} -20 -420 0 0 {name=l15 sig_type=std_logic lab=ibias}
N -100 -600 2300 -600 {lab=vdda}
C {lab_pin.sym} -100 -600 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {nmos bias lines} -100 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M5 l=8u w=160u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=vssa}
N 20 -30 20 -80 {lab=nbias}
N -20 0 -20 -80 {lab=nbias}
N -20 -80 20 -80 {lab=nbias}
C {lab_pin.sym} -20 -80 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {sg13g2_pr/rppd.sym} 20 120 0 0 {name=R1 w=4u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 20 30 20 90 {lab=sb1}
C {lab_pin.sym} 20 150 0 0 {name=l19 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l20 sig_type=std_logic lab=vssa}
N 220 -30 220 -80 {lab=ncas}
N 180 0 180 -80 {lab=ncas}
N 180 -80 220 -80 {lab=ncas}
C {lab_pin.sym} 180 -80 0 0 {name=l21 sig_type=std_logic lab=ncas}
C {sg13g2_pr/rppd.sym} 220 120 0 0 {name=R2 w=2u l=570u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 220 30 220 90 {lab=sb2}
C {lab_pin.sym} 220 150 0 0 {name=l22 sig_type=std_logic lab=vssa}
T {M2, M5 and M4 at two units, so that the} -100 230 0 0 0.25 0.25 {}
T {M9 gates charge through half the impedance} -100 250 0 0 0.25 0.25 {}
T {R2 lifts ncas for the} 180 270 0 0 0.25 0.25 {}
T {degenerated output sink} 180 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M17 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l23 sig_type=std_logic lab=vssa}
N 620 -30 620 -80 {lab=nsink}
N 580 0 580 -80 {lab=nsink}
N 580 -80 620 -80 {lab=nsink}
C {lab_pin.sym} 580 -80 0 0 {name=l24 sig_type=std_logic lab=nsink}
C {sg13g2_pr/rppd.sym} 620 120 0 0 {name=R10 w=2u l=381u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 620 30 620 90 {lab=sb4}
C {lab_pin.sym} 620 150 0 0 {name=l25 sig_type=std_logic lab=vssa}
T {pmos cascode bias} -100 330 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 20 420 0 0 {name=R4 w=2u l=60u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 390 0 0 {name=l26 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l27 sig_type=std_logic lab=vdda}
N 20 450 20 490 {lab=sp3}
N -20 520 -20 600 {lab=pcas}
N -20 600 20 600 {lab=pcas}
N 20 550 20 600 {lab=pcas}
N 20 600 220 600 {lab=pcas}
C {lab_pin.sym} 220 600 0 1 {name=l28 sig_type=std_logic lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 660 0 0 {name=M4 l=8u w=160u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 660 0 1 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 180 660 0 0 {name=l30 sig_type=std_logic lab=nbias}
N 220 630 220 600 {lab=pcas}
C {sg13g2_pr/rppd.sym} 220 760 0 0 {name=R3 w=4u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 220 690 220 730 {lab=sb3}
C {lab_pin.sym} 220 790 0 0 {name=l31 sig_type=std_logic lab=vssa}
T {sink bias filter} 800 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R11 w=0.5u l=47.5u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -50 0 0 {name=l32 sig_type=std_logic lab=nsink}
N 900 -30 900 -50 {lab=nsink}
N 900 30 900 80 {lab=nsinkf}
C {sg13g2_pr/cap_cmim.sym} 900 110 0 0 {name=CG model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 140 0 0 {name=l33 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 80 0 1 {name=l34 sig_type=std_logic lab=nsinkf}
T {about 25 kOhm with 0.6 pF, near 0.06 us} 960 40 0 0 0.25 0.25 {}
T {with the diode, to start with nbias} 960 60 0 0 0.25 0.25 {}
T {follower and rsil} 1200 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M8 l=1u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1280 0 0 0 {name=l36 sig_type=std_logic lab=gate}
N 1320 -30 1320 -80 {lab=drain}
C {lab_pin.sym} 1320 -80 0 1 {name=l37 sig_type=std_logic lab=drain}
N 1320 30 1320 120 {lab=fb}
C {lab_pin.sym} 1320 120 0 0 {name=l38 sig_type=std_logic lab=fb}
C {sg13g2_pr/rsil.sym} 1460 180 0 0 {name=R5 w=1u l=3647u model=rsil body=vssa spiceprefix=X b=0 m=1}
N 1320 120 1460 120 {lab=fb}
N 1460 120 1460 150 {lab=fb}
C {lab_pin.sym} 1460 210 0 0 {name=l39 sig_type=std_logic lab=vcm}
T {25 kOhm, 1.1 % long against} 1480 150 0 0 0.25 0.25 {}
T {the output conductance of M9} 1480 170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 320 0 0 {name=M9 l=8u w=320u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 320 0 1 {name=l40 sig_type=std_logic lab=vssa}
N 1320 290 1320 120 {lab=fb}
C {lab_pin.sym} 1280 320 0 0 {name=l41 sig_type=std_logic lab=nbias}
C {sg13g2_pr/rppd.sym} 1320 440 0 0 {name=R6 w=8u l=190u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 1320 350 1320 410 {lab=sf}
C {lab_pin.sym} 1320 470 0 0 {name=l42 sig_type=std_logic lab=vssa}
T {four units of nbias, so that the follower} 1400 330 0 0 0.25 0.25 {}
T {still conducts at -1.3 FS at ss_cold} 1400 350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1160 200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1160 170 0 0 {name=l43 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1160 230 0 0 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l45 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1100 30 0 0 {name=l46 sig_type=std_logic lab=vssa}
T {output mirror} 1700 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1820 -540 0 0 {name=R7 w=2u l=30u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 1820 -570 1820 -600 {lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -440 0 0 {name=M10 l=1u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -440 0 1 {name=l47 sig_type=std_logic lab=vdda}
N 1820 -510 1820 -470 {lab=sp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -340 0 0 {name=M12 l=1u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -340 0 1 {name=l48 sig_type=std_logic lab=vdda}
N 1820 -410 1820 -370 {lab=pd1}
C {lab_pin.sym} 1780 -340 0 0 {name=l49 sig_type=std_logic lab=pcas}
N 1820 -310 1820 -240 {lab=drain}
C {sg13g2_pr/rppd.sym} 2120 -540 0 0 {name=R8 w=2u l=30u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 2120 -570 2120 -600 {lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -440 0 0 {name=M11 l=1u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -440 0 1 {name=l50 sig_type=std_logic lab=vdda}
N 2120 -510 2120 -470 {lab=sp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -340 0 0 {name=M13 l=1u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -340 0 1 {name=l51 sig_type=std_logic lab=vdda}
N 2120 -410 2120 -370 {lab=pd2}
C {lab_pin.sym} 2080 -340 0 0 {name=l52 sig_type=std_logic lab=pcas}
N 2120 -310 2120 -240 {lab=iout}
N 1820 -240 1740 -240 {lab=drain}
N 1740 -240 1740 -460 {lab=drain}
N 1740 -460 1780 -460 {lab=drain}
N 1780 -460 1780 -440 {lab=drain}
N 1780 -460 2080 -460 {lab=drain}
N 2080 -460 2080 -440 {lab=drain}
C {lab_pin.sym} 1820 -240 0 1 {name=l53 sig_type=std_logic lab=drain}
C {lab_pin.sym} 2120 -240 0 1 {name=l54 sig_type=std_logic lab=iout}
C {sg13g2_pr/cap_cpara.sym} 1700 -150 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 -180 0 0 {name=l56 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1700 -120 0 0 {name=l57 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 1640 -340 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1640 -370 0 0 {name=l58 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1640 -310 0 0 {name=l59 sig_type=std_logic lab=vdda}
T {output sink} 2000 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M14 l=1u w=60u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 0 0 1 {name=l60 sig_type=std_logic lab=vssa}
N 2120 -30 2120 -240 {lab=iout}
C {lab_pin.sym} 2080 0 0 0 {name=l61 sig_type=std_logic lab=ncas}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 120 0 0 {name=M15 l=8u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l62 sig_type=std_logic lab=vssa}
N 2120 30 2120 90 {lab=sd}
C {lab_pin.sym} 2080 120 0 0 {name=l63 sig_type=std_logic lab=nsinkf}
C {sg13g2_pr/rppd.sym} 2120 240 0 0 {name=R9 w=2u l=95.25u model=rppd body=vssa spiceprefix=X b=0 m=1}
N 2120 150 2120 210 {lab=ss}
C {lab_pin.sym} 2120 270 0 0 {name=l64 sig_type=std_logic lab=vssa}
T {long and narrow, so that its gate} 2160 120 0 0 0.25 0.25 {}
T {capacitance does not bypass R9 in band} 2160 140 0 0 0.25 0.25 {}
T {four units of nsink, to match M9} 2160 160 0 0 0.25 0.25 {}
N 2120 -240 2300 -240 {lab=iout}
C {lab_pin.sym} 2300 -240 0 1 {name=l65 sig_type=std_logic lab=iout}
C {sg13g2_pr/cap_cpara.sym} 2300 -150 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2300 -180 0 0 {name=l66 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2300 -120 0 0 {name=l67 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l68 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 400 230 0 0 {name=l69 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 500 200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l70 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 500 230 0 0 {name=l71 sig_type=std_logic lab=vssa}
T {gate clamp} 800 330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 420 0 0 {name=M18 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 390 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 420 0 0 {name=l82 sig_type=std_logic lab=ibias}
N 920 450 920 500 {lab=vclamp}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 530 0 0 {name=M19 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l83 sig_type=std_logic lab=vssa}
N 880 530 880 500 {lab=vclamp}
N 880 500 920 500 {lab=vclamp}
C {lab_pin.sym} 880 500 0 0 {name=l84 sig_type=std_logic lab=vclamp}
N 920 560 920 600 {lab=cla}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 630 0 0 {name=M20 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l85 sig_type=std_logic lab=vssa}
N 880 630 880 600 {lab=cla}
N 880 600 920 600 {lab=cla}
N 920 660 920 700 {lab=clb}
C {sg13g2_pr/rppd.sym} 920 730 0 0 {name=R12 w=2u l=200u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 760 0 0 {name=l86 sig_type=std_logic lab=vssa}
T {one unit puts the foot of the stack} 960 720 0 0 0.25 0.25 {}
T {at the triode edge of M9} 960 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 530 0 0 {name=M21 l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 530 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1080 530 0 0 {name=l88 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 1120 500 0 1 {name=l89 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 560 0 1 {name=l90 sig_type=std_logic lab=gate}
T {keeps the follower conducting} 960 790 0 0 0.25 0.25 {}
T {when the input falls below the range} 960 810 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 400 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l91 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 1000 430 0 0 {name=l92 sig_type=std_logic lab=vssa}
