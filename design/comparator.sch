v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vdda}
C {iopin.sym} -300 -270 0 0 {name=p7 lab=vssa}
C {ipin.sym} -300 -240 0 0 {name=p8 lab=iin}
C {ipin.sym} -300 -210 0 0 {name=p9 lab=strobe}
C {opin.sym} -300 -180 0 0 {name=p10 lab=out}
C {opin.sym} -300 -150 0 0 {name=p11 lab=outb}
T {input stage, follower bulk on iin to shrink the dead zone} 0 -10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 120 0 0 {name=MP1 l=1.5u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 120 0 0 {name=l2 sig_type=std_logic lab=iin}
C {lab_pin.sym} 120 150 0 1 {name=l3 sig_type=std_logic lab=vx}
C {lab_pin.sym} 120 120 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 120 0 0 {name=MN1 l=1.5u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 90 0 1 {name=l5 sig_type=std_logic lab=vx}
C {lab_pin.sym} 340 120 0 0 {name=l6 sig_type=std_logic lab=iin}
C {lab_pin.sym} 380 150 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 120 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 120 0 0 {name=MNf l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 120 0 0 {name=l10 sig_type=std_logic lab=vx}
C {lab_pin.sym} 640 150 0 1 {name=l11 sig_type=std_logic lab=iin}
C {lab_pin.sym} 640 120 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 120 0 0 {name=MPf l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 90 0 1 {name=l13 sig_type=std_logic lab=iin}
C {lab_pin.sym} 860 120 0 0 {name=l14 sig_type=std_logic lab=vx}
C {lab_pin.sym} 900 150 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 120 0 1 {name=l16 sig_type=std_logic lab=iin}
T {second stage} 0 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 350 0 0 {name=MP2 l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 320 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 350 0 0 {name=l18 sig_type=std_logic lab=vx}
C {lab_pin.sym} 120 380 0 1 {name=l19 sig_type=std_logic lab=dp}
C {lab_pin.sym} 120 350 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 350 0 0 {name=MN2 l=1u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 320 0 1 {name=l21 sig_type=std_logic lab=dp}
C {lab_pin.sym} 340 350 0 0 {name=l22 sig_type=std_logic lab=vx}
C {lab_pin.sym} 380 380 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 350 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 350 0 0 {name=MP3 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 320 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 350 0 0 {name=l26 sig_type=std_logic lab=dp}
C {lab_pin.sym} 640 380 0 1 {name=l27 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 350 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 350 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 320 0 1 {name=l29 sig_type=std_logic lab=dn}
C {lab_pin.sym} 860 350 0 0 {name=l30 sig_type=std_logic lab=dp}
C {lab_pin.sym} 900 380 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 350 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {strobe gating and sr latch} 0 450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 580 0 0 {name=MPsa l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 550 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 580 0 0 {name=l34 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 120 610 0 1 {name=l35 sig_type=std_logic lab=setb}
C {lab_pin.sym} 120 580 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 580 0 0 {name=MPsb l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 340 580 0 0 {name=l38 sig_type=std_logic lab=dp}
C {lab_pin.sym} 380 610 0 1 {name=l39 sig_type=std_logic lab=setb}
C {lab_pin.sym} 380 580 0 1 {name=l40 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 580 0 0 {name=MNsa l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 550 0 1 {name=l41 sig_type=std_logic lab=setb}
C {lab_pin.sym} 600 580 0 0 {name=l42 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 640 610 0 1 {name=l43 sig_type=std_logic lab=xs}
C {lab_pin.sym} 640 580 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 580 0 0 {name=MNsb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 550 0 1 {name=l45 sig_type=std_logic lab=xs}
C {lab_pin.sym} 860 580 0 0 {name=l46 sig_type=std_logic lab=dp}
C {lab_pin.sym} 900 610 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 580 0 1 {name=l48 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 580 0 0 {name=MPra l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 550 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 580 0 0 {name=l50 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1160 610 0 1 {name=l51 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1160 580 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 580 0 0 {name=MPrb l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 550 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 580 0 0 {name=l54 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1420 610 0 1 {name=l55 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1420 580 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 580 0 0 {name=MNra l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 550 0 1 {name=l57 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1640 580 0 0 {name=l58 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1680 610 0 1 {name=l59 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1680 580 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 580 0 0 {name=MNrb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 550 0 1 {name=l61 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1900 580 0 0 {name=l62 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1940 610 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 580 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 760 0 0 {name=MPqa l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 760 0 0 {name=l66 sig_type=std_logic lab=setb}
C {lab_pin.sym} 120 790 0 1 {name=l67 sig_type=std_logic lab=q}
C {lab_pin.sym} 120 760 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 760 0 0 {name=MPqb l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 730 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 340 760 0 0 {name=l70 sig_type=std_logic lab=qb}
C {lab_pin.sym} 380 790 0 1 {name=l71 sig_type=std_logic lab=q}
C {lab_pin.sym} 380 760 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 760 0 0 {name=MNqa l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 730 0 1 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 600 760 0 0 {name=l74 sig_type=std_logic lab=setb}
C {lab_pin.sym} 640 790 0 1 {name=l75 sig_type=std_logic lab=xq}
C {lab_pin.sym} 640 760 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 760 0 0 {name=MNqb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 730 0 1 {name=l77 sig_type=std_logic lab=xq}
C {lab_pin.sym} 860 760 0 0 {name=l78 sig_type=std_logic lab=qb}
C {lab_pin.sym} 900 790 0 1 {name=l79 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 760 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 760 0 0 {name=MPqba l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 730 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 760 0 0 {name=l82 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1160 790 0 1 {name=l83 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1160 760 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 760 0 0 {name=MPqbb l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 760 0 0 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 790 0 1 {name=l87 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 760 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 760 0 0 {name=MNqba l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 730 0 1 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1640 760 0 0 {name=l90 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1680 790 0 1 {name=l91 sig_type=std_logic lab=xqb}
C {lab_pin.sym} 1680 760 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 760 0 0 {name=MNqbb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 730 0 1 {name=l93 sig_type=std_logic lab=xqb}
C {lab_pin.sym} 1900 760 0 0 {name=l94 sig_type=std_logic lab=q}
C {lab_pin.sym} 1940 790 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 760 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {output drivers} 0 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 990 0 0 {name=MPo l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 960 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 990 0 0 {name=l98 sig_type=std_logic lab=qb}
C {lab_pin.sym} 120 1020 0 1 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 990 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 990 0 0 {name=MNo l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 960 0 1 {name=l101 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 990 0 0 {name=l102 sig_type=std_logic lab=qb}
C {lab_pin.sym} 380 1020 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 990 0 1 {name=l104 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 990 0 0 {name=MPob l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 960 0 1 {name=l105 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 990 0 0 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 640 1020 0 1 {name=l107 sig_type=std_logic lab=outb}
C {lab_pin.sym} 640 990 0 1 {name=l108 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 990 0 0 {name=MNob l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 960 0 1 {name=l109 sig_type=std_logic lab=outb}
C {lab_pin.sym} 860 990 0 0 {name=l110 sig_type=std_logic lab=q}
C {lab_pin.sym} 900 1020 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 990 0 1 {name=l112 sig_type=std_logic lab=vssa}
T {wire loads} 0 1090 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 1220 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 1190 0 1 {name=l113 sig_type=std_logic lab=iin}
C {lab_pin.sym} 100 1250 0 1 {name=l114 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 360 1220 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 1190 0 1 {name=l115 sig_type=std_logic lab=vx}
C {lab_pin.sym} 360 1250 0 1 {name=l116 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 620 1220 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 620 1190 0 1 {name=l117 sig_type=std_logic lab=dp}
C {lab_pin.sym} 620 1250 0 1 {name=l118 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 880 1220 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 1190 0 1 {name=l119 sig_type=std_logic lab=dn}
C {lab_pin.sym} 880 1250 0 1 {name=l120 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1140 1220 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1140 1190 0 1 {name=l121 sig_type=std_logic lab=q}
C {lab_pin.sym} 1140 1250 0 1 {name=l122 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1400 1220 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 1190 0 1 {name=l123 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1400 1250 0 1 {name=l124 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1660 1220 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1660 1190 0 1 {name=l125 sig_type=std_logic lab=out}
C {lab_pin.sym} 1660 1250 0 1 {name=l126 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1920 1220 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1920 1190 0 1 {name=l127 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1920 1250 0 1 {name=l128 sig_type=std_logic lab=vssa}
