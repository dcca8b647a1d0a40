v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vdda}
C {iopin.sym} -300 -270 0 0 {name=p7 lab=vssa}
C {ipin.sym} -300 -240 0 0 {name=p8 lab=clk}
C {opin.sym} -300 -210 0 0 {name=p9 lab=phi1}
C {opin.sym} -300 -180 0 0 {name=p10 lab=phi1b}
C {opin.sym} -300 -150 0 0 {name=p11 lab=phi2}
C {opin.sym} -300 -120 0 0 {name=p12 lab=phi2b}
C {opin.sym} -300 -90 0 0 {name=p13 lab=stb1}
C {opin.sym} -300 -60 0 0 {name=p14 lab=stb2}
T {clock input} 0 -10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 120 0 0 {name=MPin1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 120 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 120 150 0 1 {name=l3 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 120 120 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 120 0 0 {name=MNin1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 90 0 1 {name=l5 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 340 120 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 150 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 120 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 120 0 0 {name=MPin2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 120 0 0 {name=l10 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 640 150 0 1 {name=l11 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 640 120 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 120 0 0 {name=MNin2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 90 0 1 {name=l13 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 860 120 0 0 {name=l14 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 900 150 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 120 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {non-overlap core} 0 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 350 0 0 {name=MPnr1a l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 320 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 350 0 0 {name=l18 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 120 380 0 1 {name=l19 sig_type=std_logic lab=xnr1}
C {lab_pin.sym} 120 350 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 350 0 0 {name=MPnr1b l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 320 0 1 {name=l21 sig_type=std_logic lab=xnr1}
C {lab_pin.sym} 340 350 0 0 {name=l22 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 380 380 0 1 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 350 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 350 0 0 {name=MNnr1a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 320 0 1 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 350 0 0 {name=l26 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 640 380 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 640 350 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 350 0 0 {name=MNnr1b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 320 0 1 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 350 0 0 {name=l30 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 900 380 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 350 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 350 0 0 {name=MPnr2a l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 320 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 350 0 0 {name=l34 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1160 380 0 1 {name=l35 sig_type=std_logic lab=xnr2}
C {lab_pin.sym} 1160 350 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 350 0 0 {name=MPnr2b l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 320 0 1 {name=l37 sig_type=std_logic lab=xnr2}
C {lab_pin.sym} 1380 350 0 0 {name=l38 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 1420 380 0 1 {name=l39 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 350 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 350 0 0 {name=MNnr2a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 320 0 1 {name=l41 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1640 350 0 0 {name=l42 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1680 380 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1680 350 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 350 0 0 {name=MNnr2b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 320 0 1 {name=l45 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1900 350 0 0 {name=l46 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 1940 380 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 350 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {non-overlap delays, rppd and cmim so that they move less over corners than gate delays} 0 450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 580 0 0 {name=MPfd11 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 580 0 0 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 120 610 0 1 {name=l51 sig_type=std_logic lab=fd1x}
C {lab_pin.sym} 120 580 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 580 0 0 {name=MNfd11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l53 sig_type=std_logic lab=fd1x}
C {lab_pin.sym} 340 580 0 0 {name=l54 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 610 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 580 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 620 580 0 0 {name=Rfd1 w=0.5e-6 l=5e-05 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 550 0 1 {name=l57 sig_type=std_logic lab=fd1x}
C {lab_pin.sym} 620 610 0 1 {name=l58 sig_type=std_logic lab=fd1y}
C {sg13g2_pr/cap_cmim.sym} 880 580 0 0 {name=Cfd1 model=cap_cmim w=5e-06 l=5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 880 550 0 1 {name=l59 sig_type=std_logic lab=fd1y}
C {lab_pin.sym} 880 610 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 580 0 0 {name=MPfd12 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 550 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 580 0 0 {name=l62 sig_type=std_logic lab=fd1y}
C {lab_pin.sym} 1160 610 0 1 {name=l63 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 1160 580 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 580 0 0 {name=MNfd12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 550 0 1 {name=l65 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 1380 580 0 0 {name=l66 sig_type=std_logic lab=fd1y}
C {lab_pin.sym} 1420 610 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 580 0 1 {name=l68 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 580 0 0 {name=MPfd21 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 550 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1640 580 0 0 {name=l70 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1680 610 0 1 {name=l71 sig_type=std_logic lab=fd2x}
C {lab_pin.sym} 1680 580 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 580 0 0 {name=MNfd21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 550 0 1 {name=l73 sig_type=std_logic lab=fd2x}
C {lab_pin.sym} 1900 580 0 0 {name=l74 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1940 610 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 580 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 100 760 0 0 {name=Rfd2 w=0.5e-6 l=5e-05 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 730 0 1 {name=l77 sig_type=std_logic lab=fd2x}
C {lab_pin.sym} 100 790 0 1 {name=l78 sig_type=std_logic lab=fd2y}
C {sg13g2_pr/cap_cmim.sym} 360 760 0 0 {name=Cfd2 model=cap_cmim w=5e-06 l=5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 360 730 0 1 {name=l79 sig_type=std_logic lab=fd2y}
C {lab_pin.sym} 360 790 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 760 0 0 {name=MPfd22 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 730 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 760 0 0 {name=l82 sig_type=std_logic lab=fd2y}
C {lab_pin.sym} 640 790 0 1 {name=l83 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 640 760 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 760 0 0 {name=MNfd22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 730 0 1 {name=l85 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 860 760 0 0 {name=l86 sig_type=std_logic lab=fd2y}
C {lab_pin.sym} 900 790 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 760 0 1 {name=l88 sig_type=std_logic lab=vssa}
T {phase 1 drivers} 0 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 990 0 0 {name=MPb1a l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 960 0 1 {name=l89 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 990 0 0 {name=l90 sig_type=std_logic lab=n1}
C {lab_pin.sym} 120 1020 0 1 {name=l91 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 120 990 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 990 0 0 {name=MNb1a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 960 0 1 {name=l93 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 340 990 0 0 {name=l94 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 1020 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 990 0 1 {name=l96 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 990 0 0 {name=MPb1b l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 960 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 990 0 0 {name=l98 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 640 1020 0 1 {name=l99 sig_type=std_logic lab=m1}
C {lab_pin.sym} 640 990 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 990 0 0 {name=MNb1b l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 960 0 1 {name=l101 sig_type=std_logic lab=m1}
C {lab_pin.sym} 860 990 0 0 {name=l102 sig_type=std_logic lab=m1b}
C {lab_pin.sym} 900 1020 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 990 0 1 {name=l104 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 990 0 0 {name=MPb1c l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 960 0 1 {name=l105 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 990 0 0 {name=l106 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1160 1020 0 1 {name=l107 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1160 990 0 1 {name=l108 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 990 0 0 {name=MNb1c l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 960 0 1 {name=l109 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1380 990 0 0 {name=l110 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1420 1020 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 990 0 1 {name=l112 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 990 0 0 {name=MNt1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 960 0 1 {name=l113 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1640 990 0 0 {name=l114 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 1020 0 1 {name=l115 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1680 990 0 1 {name=l116 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 990 0 0 {name=MPt1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 960 0 1 {name=l117 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1900 990 0 0 {name=l118 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 1020 0 1 {name=l119 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1940 990 0 1 {name=l120 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1170 0 0 {name=MPo1 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1140 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 1170 0 0 {name=l122 sig_type=std_logic lab=x1}
C {lab_pin.sym} 120 1200 0 1 {name=l123 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 120 1170 0 1 {name=l124 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1170 0 0 {name=MNo1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1140 0 1 {name=l125 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 340 1170 0 0 {name=l126 sig_type=std_logic lab=x1}
C {lab_pin.sym} 380 1200 0 1 {name=l127 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 1170 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1170 0 0 {name=MPo1b l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1140 0 1 {name=l129 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 1170 0 0 {name=l130 sig_type=std_logic lab=y1}
C {lab_pin.sym} 640 1200 0 1 {name=l131 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 640 1170 0 1 {name=l132 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1170 0 0 {name=MNo1b l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1140 0 1 {name=l133 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 860 1170 0 0 {name=l134 sig_type=std_logic lab=y1}
C {lab_pin.sym} 900 1200 0 1 {name=l135 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 1170 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1170 0 0 {name=MPk1a l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1140 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 1170 0 0 {name=l138 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1160 1200 0 1 {name=l139 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1160 1170 0 1 {name=l140 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1170 0 0 {name=MNk1a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1140 0 1 {name=l141 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1380 1170 0 0 {name=l142 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1420 1200 0 1 {name=l143 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 1170 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1170 0 0 {name=MPk1b l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1140 0 1 {name=l145 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1640 1170 0 0 {name=l146 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1680 1200 0 1 {name=l147 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1680 1170 0 1 {name=l148 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1170 0 0 {name=MNk1b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1140 0 1 {name=l149 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1900 1170 0 0 {name=l150 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1940 1200 0 1 {name=l151 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 1170 0 1 {name=l152 sig_type=std_logic lab=vssa}
T {strobe 1} 0 1270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1400 0 0 {name=MPsa11 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l153 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 1400 0 0 {name=l154 sig_type=std_logic lab=m1}
C {lab_pin.sym} 120 1430 0 1 {name=l155 sig_type=std_logic lab=sa1x}
C {lab_pin.sym} 120 1400 0 1 {name=l156 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1400 0 0 {name=MNsa11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1370 0 1 {name=l157 sig_type=std_logic lab=sa1x}
C {lab_pin.sym} 340 1400 0 0 {name=l158 sig_type=std_logic lab=m1}
C {lab_pin.sym} 380 1430 0 1 {name=l159 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 1400 0 1 {name=l160 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 620 1400 0 0 {name=Rsa1 w=0.5e-6 l=5.5e-05 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1370 0 1 {name=l161 sig_type=std_logic lab=sa1x}
C {lab_pin.sym} 620 1430 0 1 {name=l162 sig_type=std_logic lab=sa1y}
C {sg13g2_pr/cap_cmim.sym} 880 1400 0 0 {name=Csa1 model=cap_cmim w=5e-06 l=5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 880 1370 0 1 {name=l163 sig_type=std_logic lab=sa1y}
C {lab_pin.sym} 880 1430 0 1 {name=l164 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1400 0 0 {name=MPsa12 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1370 0 1 {name=l165 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 1400 0 0 {name=l166 sig_type=std_logic lab=sa1y}
C {lab_pin.sym} 1160 1430 0 1 {name=l167 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1160 1400 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MNsa12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l169 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1380 1400 0 0 {name=l170 sig_type=std_logic lab=sa1y}
C {lab_pin.sym} 1420 1430 0 1 {name=l171 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 1400 0 1 {name=l172 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1400 0 0 {name=MPsb11 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1370 0 1 {name=l173 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1640 1400 0 0 {name=l174 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1680 1430 0 1 {name=l175 sig_type=std_logic lab=sb1x}
C {lab_pin.sym} 1680 1400 0 1 {name=l176 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1400 0 0 {name=MNsb11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1370 0 1 {name=l177 sig_type=std_logic lab=sb1x}
C {lab_pin.sym} 1900 1400 0 0 {name=l178 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1940 1430 0 1 {name=l179 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 1400 0 1 {name=l180 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 100 1580 0 0 {name=Rsb1 w=0.5e-6 l=0.00012 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1550 0 1 {name=l181 sig_type=std_logic lab=sb1x}
C {lab_pin.sym} 100 1610 0 1 {name=l182 sig_type=std_logic lab=sb1y}
C {sg13g2_pr/cap_cmim.sym} 360 1580 0 0 {name=Csb1 model=cap_cmim w=5e-06 l=5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1550 0 1 {name=l183 sig_type=std_logic lab=sb1y}
C {lab_pin.sym} 360 1610 0 1 {name=l184 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1580 0 0 {name=MPsb12 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1550 0 1 {name=l185 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 1580 0 0 {name=l186 sig_type=std_logic lab=sb1y}
C {lab_pin.sym} 640 1610 0 1 {name=l187 sig_type=std_logic lab=c1}
C {lab_pin.sym} 640 1580 0 1 {name=l188 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1580 0 0 {name=MNsb12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1550 0 1 {name=l189 sig_type=std_logic lab=c1}
C {lab_pin.sym} 860 1580 0 0 {name=l190 sig_type=std_logic lab=sb1y}
C {lab_pin.sym} 900 1610 0 1 {name=l191 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 1580 0 1 {name=l192 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1580 0 0 {name=MPsc1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1550 0 1 {name=l193 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 1580 0 0 {name=l194 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1160 1610 0 1 {name=l195 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1160 1580 0 1 {name=l196 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1580 0 0 {name=MNsc1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1550 0 1 {name=l197 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1380 1580 0 0 {name=l198 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1420 1610 0 1 {name=l199 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 1580 0 1 {name=l200 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1580 0 0 {name=MPsn1a l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1550 0 1 {name=l201 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1640 1580 0 0 {name=l202 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1680 1610 0 1 {name=l203 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1680 1580 0 1 {name=l204 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1580 0 0 {name=MPsn1b l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1550 0 1 {name=l205 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1900 1580 0 0 {name=l206 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1940 1610 0 1 {name=l207 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1940 1580 0 1 {name=l208 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1760 0 0 {name=MNsn1a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1730 0 1 {name=l209 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 80 1760 0 0 {name=l210 sig_type=std_logic lab=a1}
C {lab_pin.sym} 120 1790 0 1 {name=l211 sig_type=std_logic lab=xsn1}
C {lab_pin.sym} 120 1760 0 1 {name=l212 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1760 0 0 {name=MNsn1b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1730 0 1 {name=l213 sig_type=std_logic lab=xsn1}
C {lab_pin.sym} 340 1760 0 0 {name=l214 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 380 1790 0 1 {name=l215 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 1760 0 1 {name=l216 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1760 0 0 {name=MPso1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1730 0 1 {name=l217 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 1760 0 0 {name=l218 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 640 1790 0 1 {name=l219 sig_type=std_logic lab=stb1}
C {lab_pin.sym} 640 1760 0 1 {name=l220 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1760 0 0 {name=MNso1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1730 0 1 {name=l221 sig_type=std_logic lab=stb1}
C {lab_pin.sym} 860 1760 0 0 {name=l222 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 900 1790 0 1 {name=l223 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 1760 0 1 {name=l224 sig_type=std_logic lab=vssa}
T {phase 2 drivers} 0 1860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1990 0 0 {name=MPb2a l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1960 0 1 {name=l225 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 1990 0 0 {name=l226 sig_type=std_logic lab=n2}
C {lab_pin.sym} 120 2020 0 1 {name=l227 sig_type=std_logic lab=m2b}
C {lab_pin.sym} 120 1990 0 1 {name=l228 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1990 0 0 {name=MNb2a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1960 0 1 {name=l229 sig_type=std_logic lab=m2b}
C {lab_pin.sym} 340 1990 0 0 {name=l230 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 2020 0 1 {name=l231 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 1990 0 1 {name=l232 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1990 0 0 {name=MPb2b l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1960 0 1 {name=l233 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 1990 0 0 {name=l234 sig_type=std_logic lab=m2b}
C {lab_pin.sym} 640 2020 0 1 {name=l235 sig_type=std_logic lab=m2}
C {lab_pin.sym} 640 1990 0 1 {name=l236 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1990 0 0 {name=MNb2b l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1960 0 1 {name=l237 sig_type=std_logic lab=m2}
C {lab_pin.sym} 860 1990 0 0 {name=l238 sig_type=std_logic lab=m2b}
C {lab_pin.sym} 900 2020 0 1 {name=l239 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 1990 0 1 {name=l240 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1990 0 0 {name=MPb2c l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1960 0 1 {name=l241 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 1990 0 0 {name=l242 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1160 2020 0 1 {name=l243 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1160 1990 0 1 {name=l244 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1990 0 0 {name=MNb2c l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1960 0 1 {name=l245 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1380 1990 0 0 {name=l246 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1420 2020 0 1 {name=l247 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 1990 0 1 {name=l248 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1990 0 0 {name=MNt2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1960 0 1 {name=l249 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1640 1990 0 0 {name=l250 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1680 2020 0 1 {name=l251 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1680 1990 0 1 {name=l252 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1990 0 0 {name=MPt2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1960 0 1 {name=l253 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1900 1990 0 0 {name=l254 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 2020 0 1 {name=l255 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1940 1990 0 1 {name=l256 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2170 0 0 {name=MPo2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2140 0 1 {name=l257 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 2170 0 0 {name=l258 sig_type=std_logic lab=x2}
C {lab_pin.sym} 120 2200 0 1 {name=l259 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 120 2170 0 1 {name=l260 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2170 0 0 {name=MNo2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2140 0 1 {name=l261 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 340 2170 0 0 {name=l262 sig_type=std_logic lab=x2}
C {lab_pin.sym} 380 2200 0 1 {name=l263 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 2170 0 1 {name=l264 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2170 0 0 {name=MPo2b l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2140 0 1 {name=l265 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 2170 0 0 {name=l266 sig_type=std_logic lab=y2}
C {lab_pin.sym} 640 2200 0 1 {name=l267 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 640 2170 0 1 {name=l268 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2170 0 0 {name=MNo2b l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2140 0 1 {name=l269 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 860 2170 0 0 {name=l270 sig_type=std_logic lab=y2}
C {lab_pin.sym} 900 2200 0 1 {name=l271 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 2170 0 1 {name=l272 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2170 0 0 {name=MPk2a l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2140 0 1 {name=l273 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 2170 0 0 {name=l274 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1160 2200 0 1 {name=l275 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1160 2170 0 1 {name=l276 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2170 0 0 {name=MNk2a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2140 0 1 {name=l277 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1380 2170 0 0 {name=l278 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1420 2200 0 1 {name=l279 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 2170 0 1 {name=l280 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 2170 0 0 {name=MPk2b l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 2140 0 1 {name=l281 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1640 2170 0 0 {name=l282 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1680 2200 0 1 {name=l283 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1680 2170 0 1 {name=l284 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2170 0 0 {name=MNk2b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2140 0 1 {name=l285 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1900 2170 0 0 {name=l286 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1940 2200 0 1 {name=l287 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 2170 0 1 {name=l288 sig_type=std_logic lab=vssa}
T {strobe 2} 0 2270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2400 0 0 {name=MPsa21 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2370 0 1 {name=l289 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 2400 0 0 {name=l290 sig_type=std_logic lab=m2}
C {lab_pin.sym} 120 2430 0 1 {name=l291 sig_type=std_logic lab=sa2x}
C {lab_pin.sym} 120 2400 0 1 {name=l292 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2400 0 0 {name=MNsa21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2370 0 1 {name=l293 sig_type=std_logic lab=sa2x}
C {lab_pin.sym} 340 2400 0 0 {name=l294 sig_type=std_logic lab=m2}
C {lab_pin.sym} 380 2430 0 1 {name=l295 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 2400 0 1 {name=l296 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 620 2400 0 0 {name=Rsa2 w=0.5e-6 l=5.5e-05 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2370 0 1 {name=l297 sig_type=std_logic lab=sa2x}
C {lab_pin.sym} 620 2430 0 1 {name=l298 sig_type=std_logic lab=sa2y}
C {sg13g2_pr/cap_cmim.sym} 880 2400 0 0 {name=Csa2 model=cap_cmim w=5e-06 l=5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 880 2370 0 1 {name=l299 sig_type=std_logic lab=sa2y}
C {lab_pin.sym} 880 2430 0 1 {name=l300 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2400 0 0 {name=MPsa22 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2370 0 1 {name=l301 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 2400 0 0 {name=l302 sig_type=std_logic lab=sa2y}
C {lab_pin.sym} 1160 2430 0 1 {name=l303 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1160 2400 0 1 {name=l304 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2400 0 0 {name=MNsa22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l305 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1380 2400 0 0 {name=l306 sig_type=std_logic lab=sa2y}
C {lab_pin.sym} 1420 2430 0 1 {name=l307 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 2400 0 1 {name=l308 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 2400 0 0 {name=MPsb21 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 2370 0 1 {name=l309 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1640 2400 0 0 {name=l310 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1680 2430 0 1 {name=l311 sig_type=std_logic lab=sb2x}
C {lab_pin.sym} 1680 2400 0 1 {name=l312 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2400 0 0 {name=MNsb21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2370 0 1 {name=l313 sig_type=std_logic lab=sb2x}
C {lab_pin.sym} 1900 2400 0 0 {name=l314 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1940 2430 0 1 {name=l315 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 2400 0 1 {name=l316 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 100 2580 0 0 {name=Rsb2 w=0.5e-6 l=0.00012 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2550 0 1 {name=l317 sig_type=std_logic lab=sb2x}
C {lab_pin.sym} 100 2610 0 1 {name=l318 sig_type=std_logic lab=sb2y}
C {sg13g2_pr/cap_cmim.sym} 360 2580 0 0 {name=Csb2 model=cap_cmim w=5e-06 l=5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 360 2550 0 1 {name=l319 sig_type=std_logic lab=sb2y}
C {lab_pin.sym} 360 2610 0 1 {name=l320 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2580 0 0 {name=MPsb22 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2550 0 1 {name=l321 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 2580 0 0 {name=l322 sig_type=std_logic lab=sb2y}
C {lab_pin.sym} 640 2610 0 1 {name=l323 sig_type=std_logic lab=c2}
C {lab_pin.sym} 640 2580 0 1 {name=l324 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2580 0 0 {name=MNsb22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2550 0 1 {name=l325 sig_type=std_logic lab=c2}
C {lab_pin.sym} 860 2580 0 0 {name=l326 sig_type=std_logic lab=sb2y}
C {lab_pin.sym} 900 2610 0 1 {name=l327 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 2580 0 1 {name=l328 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2580 0 0 {name=MPsc2 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2550 0 1 {name=l329 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 2580 0 0 {name=l330 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1160 2610 0 1 {name=l331 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1160 2580 0 1 {name=l332 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2580 0 0 {name=MNsc2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2550 0 1 {name=l333 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1380 2580 0 0 {name=l334 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1420 2610 0 1 {name=l335 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1420 2580 0 1 {name=l336 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 2580 0 0 {name=MPsn2a l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 2550 0 1 {name=l337 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1640 2580 0 0 {name=l338 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1680 2610 0 1 {name=l339 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 1680 2580 0 1 {name=l340 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2580 0 0 {name=MPsn2b l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2550 0 1 {name=l341 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1900 2580 0 0 {name=l342 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1940 2610 0 1 {name=l343 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 1940 2580 0 1 {name=l344 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2760 0 0 {name=MNsn2a l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2730 0 1 {name=l345 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 80 2760 0 0 {name=l346 sig_type=std_logic lab=a2}
C {lab_pin.sym} 120 2790 0 1 {name=l347 sig_type=std_logic lab=xsn2}
C {lab_pin.sym} 120 2760 0 1 {name=l348 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2760 0 0 {name=MNsn2b l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2730 0 1 {name=l349 sig_type=std_logic lab=xsn2}
C {lab_pin.sym} 340 2760 0 0 {name=l350 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 380 2790 0 1 {name=l351 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 2760 0 1 {name=l352 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2760 0 0 {name=MPso2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2730 0 1 {name=l353 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 2760 0 0 {name=l354 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 640 2790 0 1 {name=l355 sig_type=std_logic lab=stb2}
C {lab_pin.sym} 640 2760 0 1 {name=l356 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2760 0 0 {name=MNso2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2730 0 1 {name=l357 sig_type=std_logic lab=stb2}
C {lab_pin.sym} 860 2760 0 0 {name=l358 sig_type=std_logic lab=s2b}
C {lab_pin.sym} 900 2790 0 1 {name=l359 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 2760 0 1 {name=l360 sig_type=std_logic lab=vssa}
T {wire loads} 0 2860 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 2990 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 2960 0 1 {name=l361 sig_type=std_logic lab=n1}
C {lab_pin.sym} 100 3020 0 1 {name=l362 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 360 2990 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 2960 0 1 {name=l363 sig_type=std_logic lab=n2}
C {lab_pin.sym} 360 3020 0 1 {name=l364 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 620 2990 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 2960 0 1 {name=l365 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 620 3020 0 1 {name=l366 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 880 2990 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 880 2960 0 1 {name=l367 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 880 3020 0 1 {name=l368 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1140 2990 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 2960 0 1 {name=l369 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1140 3020 0 1 {name=l370 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1400 2990 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 2960 0 1 {name=l371 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1400 3020 0 1 {name=l372 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1660 2990 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1660 2960 0 1 {name=l373 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1660 3020 0 1 {name=l374 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1920 2990 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1920 2960 0 1 {name=l375 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1920 3020 0 1 {name=l376 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 100 3170 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 3140 0 1 {name=l377 sig_type=std_logic lab=y1}
C {lab_pin.sym} 100 3200 0 1 {name=l378 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 360 3170 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 3140 0 1 {name=l379 sig_type=std_logic lab=y2}
C {lab_pin.sym} 360 3200 0 1 {name=l380 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 620 3170 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 620 3140 0 1 {name=l381 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 620 3200 0 1 {name=l382 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 880 3170 0 0 {name=C12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 880 3140 0 1 {name=l383 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 880 3200 0 1 {name=l384 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1140 3170 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1140 3140 0 1 {name=l385 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1140 3200 0 1 {name=l386 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1400 3170 0 0 {name=C14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 3140 0 1 {name=l387 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1400 3200 0 1 {name=l388 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1660 3170 0 0 {name=C15 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1660 3140 0 1 {name=l389 sig_type=std_logic lab=stb1}
C {lab_pin.sym} 1660 3200 0 1 {name=l390 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1920 3170 0 0 {name=C16 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1920 3140 0 1 {name=l391 sig_type=std_logic lab=stb2}
C {lab_pin.sym} 1920 3200 0 1 {name=l392 sig_type=std_logic lab=vssa}
