v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vdda}
C {iopin.sym} -300 -270 0 0 {name=p7 lab=vssa}
C {ipin.sym} -300 -240 0 0 {name=p8 lab=iin}
C {opin.sym} -300 -210 0 0 {name=p9 lab=iout}
C {opin.sym} -300 -180 0 0 {name=p10 lab=cmp_lo}
C {opin.sym} -300 -150 0 0 {name=p11 lab=cmp_hi}
C {ipin.sym} -300 -120 0 0 {name=p12 lab=ibias}
T {bias from ibias} 0 -10 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 120 0 0 {name=Rref w=0.5e-6 l=7.7e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 90 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 100 150 0 1 {name=l2 sig_type=std_logic lab=sref}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 120 0 0 {name=MPref l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 90 0 1 {name=l3 sig_type=std_logic lab=sref}
C {lab_pin.sym} 340 120 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 150 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 120 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rppd.sym} 620 120 0 0 {name=Rbn w=0.5e-6 l=7.7e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 90 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 150 0 1 {name=l8 sig_type=std_logic lab=sbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 120 0 0 {name=MPbn l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 90 0 1 {name=l9 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 860 120 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 150 0 1 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 120 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 120 0 0 {name=MNbn l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 90 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1120 120 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1160 150 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1160 120 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1400 120 0 0 {name=Rbc w=0.5e-6 l=7.7e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 90 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1400 150 0 1 {name=l18 sig_type=std_logic lab=sbc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 120 0 0 {name=MPbc l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 90 0 1 {name=l19 sig_type=std_logic lab=sbc}
C {lab_pin.sym} 1640 120 0 0 {name=l20 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1680 150 0 1 {name=l21 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1680 120 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 120 0 0 {name=MNbc l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 90 0 1 {name=l23 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1900 120 0 0 {name=l24 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1940 150 0 1 {name=l25 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 120 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MNb0 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l27 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 80 300 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 330 0 1 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 120 300 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 300 0 0 {name=MPb0 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 340 300 0 0 {name=l32 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 380 330 0 1 {name=l33 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 380 300 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 300 0 0 {name=MNpc l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l35 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 600 300 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 330 0 1 {name=l37 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 640 300 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 880 300 0 0 {name=Rpc w=0.5e-6 l=7.7e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 270 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 330 0 1 {name=l40 sig_type=std_logic lab=spc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 300 0 0 {name=MPpc l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 270 0 1 {name=l41 sig_type=std_logic lab=spc}
C {lab_pin.sym} 1120 300 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1160 330 0 1 {name=l43 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1160 300 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {input regulation} 0 400 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 530 0 0 {name=Rvr1 w=0.5e-6 l=380e-6 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 500 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 100 560 0 1 {name=l46 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} 360 530 0 0 {name=Rvr2 w=0.5e-6 l=380e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 500 0 1 {name=l47 sig_type=std_logic lab=vref}
C {lab_pin.sym} 360 560 0 1 {name=l48 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 620 530 0 0 {name=Cvr model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 500 0 1 {name=l49 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 560 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 530 0 0 {name=MPtail l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 500 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 530 0 0 {name=l52 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 900 560 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 530 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 530 0 0 {name=MPa l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 500 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 530 0 0 {name=l56 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1160 560 0 1 {name=l57 sig_type=std_logic lab=h}
C {lab_pin.sym} 1160 530 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 530 0 0 {name=MPb l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 500 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 530 0 0 {name=l60 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1420 560 0 1 {name=l61 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1420 530 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 530 0 0 {name=MNla l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 500 0 1 {name=l63 sig_type=std_logic lab=h}
C {lab_pin.sym} 1640 530 0 0 {name=l64 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1680 560 0 1 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1680 530 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 530 0 0 {name=MNlb l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 500 0 1 {name=l67 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1900 530 0 0 {name=l68 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1940 560 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1940 530 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 100 710 0 0 {name=Cc model=cap_cmim w=9e-06 l=9e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 100 680 0 1 {name=l71 sig_type=std_logic lab=hz}
C {lab_pin.sym} 100 740 0 1 {name=l72 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 710 0 0 {name=MPcg l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 680 0 1 {name=l73 sig_type=std_logic lab=iin}
C {lab_pin.sym} 340 710 0 0 {name=l74 sig_type=std_logic lab=h}
C {lab_pin.sym} 380 740 0 1 {name=l75 sig_type=std_logic lab=d}
C {lab_pin.sym} 380 710 0 1 {name=l76 sig_type=std_logic lab=iin}
C {sg13g2_pr/rppd.sym} 620 710 0 0 {name=Rin w=0.5e-6 l=2.567e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 680 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 740 0 1 {name=l78 sig_type=std_logic lab=sin}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 710 0 0 {name=MPin l=2u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 680 0 1 {name=l79 sig_type=std_logic lab=sin}
C {lab_pin.sym} 860 710 0 0 {name=l80 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 740 0 1 {name=l81 sig_type=std_logic lab=cin}
C {lab_pin.sym} 900 710 0 1 {name=l82 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 710 0 0 {name=MPCin l=0.5u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 680 0 1 {name=l83 sig_type=std_logic lab=cin}
C {lab_pin.sym} 1120 710 0 0 {name=l84 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1160 740 0 1 {name=l85 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1160 710 0 1 {name=l86 sig_type=std_logic lab=vdda}
T {2x mirror, input side} 0 810 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 940 0 0 {name=MNc1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 910 0 1 {name=l87 sig_type=std_logic lab=d}
C {lab_pin.sym} 80 940 0 0 {name=l88 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 120 970 0 1 {name=l89 sig_type=std_logic lab=a1}
C {lab_pin.sym} 120 940 0 1 {name=l90 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 940 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 910 0 1 {name=l91 sig_type=std_logic lab=a1}
C {lab_pin.sym} 340 940 0 0 {name=l92 sig_type=std_logic lab=d}
C {lab_pin.sym} 380 970 0 1 {name=l93 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 940 0 1 {name=l94 sig_type=std_logic lab=vssa}
T {iout branch} 0 1040 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1170 0 0 {name=MNciouta l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1140 0 1 {name=l95 sig_type=std_logic lab=iout}
C {lab_pin.sym} 80 1170 0 0 {name=l96 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 120 1200 0 1 {name=l97 sig_type=std_logic lab=aiouta}
C {lab_pin.sym} 120 1170 0 1 {name=l98 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1170 0 0 {name=MNiouta l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1140 0 1 {name=l99 sig_type=std_logic lab=aiouta}
C {lab_pin.sym} 340 1170 0 0 {name=l100 sig_type=std_logic lab=d}
C {lab_pin.sym} 380 1200 0 1 {name=l101 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 1170 0 1 {name=l102 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1170 0 0 {name=MNcioutb l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1140 0 1 {name=l103 sig_type=std_logic lab=iout}
C {lab_pin.sym} 600 1170 0 0 {name=l104 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 640 1200 0 1 {name=l105 sig_type=std_logic lab=aioutb}
C {lab_pin.sym} 640 1170 0 1 {name=l106 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1170 0 0 {name=MNioutb l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1140 0 1 {name=l107 sig_type=std_logic lab=aioutb}
C {lab_pin.sym} 860 1170 0 0 {name=l108 sig_type=std_logic lab=d}
C {lab_pin.sym} 900 1200 0 1 {name=l109 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 1170 0 1 {name=l110 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1140 1170 0 0 {name=Riout w=0.5e-6 l=1.925e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1140 0 1 {name=l111 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1140 1200 0 1 {name=l112 sig_type=std_logic lab=siout}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1170 0 0 {name=MPiout l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1140 0 1 {name=l113 sig_type=std_logic lab=siout}
C {lab_pin.sym} 1380 1170 0 0 {name=l114 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 1200 0 1 {name=l115 sig_type=std_logic lab=ciout}
C {lab_pin.sym} 1420 1170 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1170 0 0 {name=MPCiout l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1140 0 1 {name=l117 sig_type=std_logic lab=ciout}
C {lab_pin.sym} 1640 1170 0 0 {name=l118 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1680 1200 0 1 {name=l119 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1680 1170 0 1 {name=l120 sig_type=std_logic lab=vdda}
T {cmp_lo branch} 0 1270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1400 0 0 {name=MNccmp_loa l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l121 sig_type=std_logic lab=cmp_lo}
C {lab_pin.sym} 80 1400 0 0 {name=l122 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 120 1430 0 1 {name=l123 sig_type=std_logic lab=acmp_loa}
C {lab_pin.sym} 120 1400 0 1 {name=l124 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1400 0 0 {name=MNcmp_loa l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1370 0 1 {name=l125 sig_type=std_logic lab=acmp_loa}
C {lab_pin.sym} 340 1400 0 0 {name=l126 sig_type=std_logic lab=d}
C {lab_pin.sym} 380 1430 0 1 {name=l127 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 1400 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1400 0 0 {name=MNccmp_lob l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l129 sig_type=std_logic lab=cmp_lo}
C {lab_pin.sym} 600 1400 0 0 {name=l130 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 640 1430 0 1 {name=l131 sig_type=std_logic lab=acmp_lob}
C {lab_pin.sym} 640 1400 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1400 0 0 {name=MNcmp_lob l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1370 0 1 {name=l133 sig_type=std_logic lab=acmp_lob}
C {lab_pin.sym} 860 1400 0 0 {name=l134 sig_type=std_logic lab=d}
C {lab_pin.sym} 900 1430 0 1 {name=l135 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 1400 0 1 {name=l136 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1140 1400 0 0 {name=Rcmp_lo w=0.5e-6 l=1.1e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1370 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1140 1430 0 1 {name=l138 sig_type=std_logic lab=scmp_lo}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1400 0 0 {name=MPcmp_lo l=2u w=56u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l139 sig_type=std_logic lab=scmp_lo}
C {lab_pin.sym} 1380 1400 0 0 {name=l140 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 1430 0 1 {name=l141 sig_type=std_logic lab=ccmp_lo}
C {lab_pin.sym} 1420 1400 0 1 {name=l142 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1400 0 0 {name=MPCcmp_lo l=0.5u w=56u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1370 0 1 {name=l143 sig_type=std_logic lab=ccmp_lo}
C {lab_pin.sym} 1640 1400 0 0 {name=l144 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1680 1430 0 1 {name=l145 sig_type=std_logic lab=cmp_lo}
C {lab_pin.sym} 1680 1400 0 1 {name=l146 sig_type=std_logic lab=vdda}
T {cmp_hi branch} 0 1500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1630 0 0 {name=MNccmp_hia l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1600 0 1 {name=l147 sig_type=std_logic lab=cmp_hi}
C {lab_pin.sym} 80 1630 0 0 {name=l148 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 120 1660 0 1 {name=l149 sig_type=std_logic lab=acmp_hia}
C {lab_pin.sym} 120 1630 0 1 {name=l150 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1630 0 0 {name=MNcmp_hia l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1600 0 1 {name=l151 sig_type=std_logic lab=acmp_hia}
C {lab_pin.sym} 340 1630 0 0 {name=l152 sig_type=std_logic lab=d}
C {lab_pin.sym} 380 1660 0 1 {name=l153 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 1630 0 1 {name=l154 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1630 0 0 {name=MNccmp_hib l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1600 0 1 {name=l155 sig_type=std_logic lab=cmp_hi}
C {lab_pin.sym} 600 1630 0 0 {name=l156 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 640 1660 0 1 {name=l157 sig_type=std_logic lab=acmp_hib}
C {lab_pin.sym} 640 1630 0 1 {name=l158 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1630 0 0 {name=MNcmp_hib l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1600 0 1 {name=l159 sig_type=std_logic lab=acmp_hib}
C {lab_pin.sym} 860 1630 0 0 {name=l160 sig_type=std_logic lab=d}
C {lab_pin.sym} 900 1660 0 1 {name=l161 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 1630 0 1 {name=l162 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1140 1630 0 0 {name=Rcmp_hi w=0.5e-6 l=1.54e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 1600 0 1 {name=l163 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1140 1660 0 1 {name=l164 sig_type=std_logic lab=scmp_hi}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1630 0 0 {name=MPcmp_hi l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1600 0 1 {name=l165 sig_type=std_logic lab=scmp_hi}
C {lab_pin.sym} 1380 1630 0 0 {name=l166 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 1660 0 1 {name=l167 sig_type=std_logic lab=ccmp_hi}
C {lab_pin.sym} 1420 1630 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1630 0 0 {name=MPCcmp_hi l=0.5u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1600 0 1 {name=l169 sig_type=std_logic lab=ccmp_hi}
C {lab_pin.sym} 1640 1630 0 0 {name=l170 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1680 1660 0 1 {name=l171 sig_type=std_logic lab=cmp_hi}
C {lab_pin.sym} 1680 1630 0 1 {name=l172 sig_type=std_logic lab=vdda}
T {wire loads} 0 1730 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 1860 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 1830 0 1 {name=l173 sig_type=std_logic lab=iin}
C {lab_pin.sym} 100 1890 0 1 {name=l174 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 360 1860 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 360 1830 0 1 {name=l175 sig_type=std_logic lab=d}
C {lab_pin.sym} 360 1890 0 1 {name=l176 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 620 1860 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 1830 0 1 {name=l177 sig_type=std_logic lab=h}
C {lab_pin.sym} 620 1890 0 1 {name=l178 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 880 1860 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 880 1830 0 1 {name=l179 sig_type=std_logic lab=iout}
C {lab_pin.sym} 880 1890 0 1 {name=l180 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1140 1860 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1140 1830 0 1 {name=l181 sig_type=std_logic lab=cmp_lo}
C {lab_pin.sym} 1140 1890 0 1 {name=l182 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1400 1860 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 1830 0 1 {name=l183 sig_type=std_logic lab=cmp_hi}
C {lab_pin.sym} 1400 1890 0 1 {name=l184 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1660 1860 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1660 1830 0 1 {name=l185 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1660 1890 0 1 {name=l186 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1920 1860 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1920 1830 0 1 {name=l187 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1920 1890 0 1 {name=l188 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 100 2040 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 2010 0 1 {name=l189 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 100 2070 0 1 {name=l190 sig_type=std_logic lab=vssa}
T {loop zero} 1400 620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1400 710 0 0 {name=Rz w=0.5e-6 l=20e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 680 0 1 {name=l191 sig_type=std_logic lab=h}
C {lab_pin.sym} 1400 740 0 1 {name=l192 sig_type=std_logic lab=hz}
