v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vdda}
C {iopin.sym} -300 -270 0 0 {name=p7 lab=vssa}
C {opin.sym} -300 -240 0 0 {name=p8 lab=iout}
C {opin.sym} -300 -210 0 0 {name=p9 lab=dump}
C {ipin.sym} -300 -180 0 0 {name=p10 lab=sel_lo}
C {ipin.sym} -300 -150 0 0 {name=p11 lab=sel_lob}
C {ipin.sym} -300 -120 0 0 {name=p12 lab=sel_hi}
C {ipin.sym} -300 -90 0 0 {name=p13 lab=sel_hib}
C {ipin.sym} -300 -60 0 0 {name=p14 lab=ibias}
T {reference diode, self-biased cascode} 0 -10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 120 0 0 {name=MPref1 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 120 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 150 0 1 {name=l3 sig_type=std_logic lab=xref}
C {lab_pin.sym} 120 120 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=MPref2 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 150 0 1 {name=l7 sig_type=std_logic lab=xref}
C {lab_pin.sym} 420 120 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 120 0 0 {name=MPrefc l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 90 0 1 {name=l9 sig_type=std_logic lab=xref}
C {lab_pin.sym} 680 120 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 150 0 1 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 120 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/rppd.sym} 1000 120 0 0 {name=Rcas w=0.5e-6 l=90e-6 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 90 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1000 150 0 1 {name=l14 sig_type=std_logic lab=ibias}
T {unit lo, four devices for common centroid, 880 um2 for 0.05 % matching} 0 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 350 0 0 {name=MPlo1 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 320 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 350 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 380 0 1 {name=l17 sig_type=std_logic lab=xlo}
C {lab_pin.sym} 120 350 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 350 0 0 {name=MPlo2 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 350 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 380 0 1 {name=l21 sig_type=std_logic lab=xlo}
C {lab_pin.sym} 420 350 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 350 0 0 {name=MPlo3 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 350 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 380 0 1 {name=l25 sig_type=std_logic lab=xlo}
C {lab_pin.sym} 720 350 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 350 0 0 {name=MPlo4 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 350 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 380 0 1 {name=l29 sig_type=std_logic lab=xlo}
C {lab_pin.sym} 1020 350 0 1 {name=l30 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 530 0 0 {name=MPCloa l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 500 0 1 {name=l31 sig_type=std_logic lab=xlo}
C {lab_pin.sym} 80 530 0 0 {name=l32 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 560 0 1 {name=l33 sig_type=std_logic lab=slo}
C {lab_pin.sym} 120 530 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 530 0 0 {name=MPClob l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 500 0 1 {name=l35 sig_type=std_logic lab=xlo}
C {lab_pin.sym} 380 530 0 0 {name=l36 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 560 0 1 {name=l37 sig_type=std_logic lab=slo}
C {lab_pin.sym} 420 530 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 530 0 0 {name=MPSloo l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 500 0 1 {name=l39 sig_type=std_logic lab=slo}
C {lab_pin.sym} 680 530 0 0 {name=l40 sig_type=std_logic lab=sel_lo}
C {lab_pin.sym} 720 560 0 1 {name=l41 sig_type=std_logic lab=iout}
C {lab_pin.sym} 720 530 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 530 0 0 {name=MPSlod l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 500 0 1 {name=l43 sig_type=std_logic lab=slo}
C {lab_pin.sym} 980 530 0 0 {name=l44 sig_type=std_logic lab=sel_lob}
C {lab_pin.sym} 1020 560 0 1 {name=l45 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1020 530 0 1 {name=l46 sig_type=std_logic lab=vdda}
T {unit hi, four devices for common centroid, 880 um2 for 0.05 % matching} 0 630 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 760 0 0 {name=MPhi1 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 760 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 790 0 1 {name=l49 sig_type=std_logic lab=xhi}
C {lab_pin.sym} 120 760 0 1 {name=l50 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 760 0 0 {name=MPhi2 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 760 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 790 0 1 {name=l53 sig_type=std_logic lab=xhi}
C {lab_pin.sym} 420 760 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 760 0 0 {name=MPhi3 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 760 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 790 0 1 {name=l57 sig_type=std_logic lab=xhi}
C {lab_pin.sym} 720 760 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 760 0 0 {name=MPhi4 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 730 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 760 0 0 {name=l60 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 790 0 1 {name=l61 sig_type=std_logic lab=xhi}
C {lab_pin.sym} 1020 760 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 940 0 0 {name=MPChia l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 910 0 1 {name=l63 sig_type=std_logic lab=xhi}
C {lab_pin.sym} 80 940 0 0 {name=l64 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 970 0 1 {name=l65 sig_type=std_logic lab=shi}
C {lab_pin.sym} 120 940 0 1 {name=l66 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 940 0 0 {name=MPChib l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 910 0 1 {name=l67 sig_type=std_logic lab=xhi}
C {lab_pin.sym} 380 940 0 0 {name=l68 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 970 0 1 {name=l69 sig_type=std_logic lab=shi}
C {lab_pin.sym} 420 940 0 1 {name=l70 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 940 0 0 {name=MPShio l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 910 0 1 {name=l71 sig_type=std_logic lab=shi}
C {lab_pin.sym} 680 940 0 0 {name=l72 sig_type=std_logic lab=sel_hi}
C {lab_pin.sym} 720 970 0 1 {name=l73 sig_type=std_logic lab=iout}
C {lab_pin.sym} 720 940 0 1 {name=l74 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 940 0 0 {name=MPShid l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 910 0 1 {name=l75 sig_type=std_logic lab=shi}
C {lab_pin.sym} 980 940 0 0 {name=l76 sig_type=std_logic lab=sel_hib}
C {lab_pin.sym} 1020 970 0 1 {name=l77 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1020 940 0 1 {name=l78 sig_type=std_logic lab=vdda}
T {wire loads} 0 1040 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 1170 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 1140 0 1 {name=l79 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 1200 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 400 1170 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1140 0 1 {name=l81 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 1200 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 700 1170 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 1140 0 1 {name=l83 sig_type=std_logic lab=xlo}
C {lab_pin.sym} 700 1200 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1000 1170 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1140 0 1 {name=l85 sig_type=std_logic lab=xhi}
C {lab_pin.sym} 1000 1200 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 100 1350 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 1320 0 1 {name=l87 sig_type=std_logic lab=slo}
C {lab_pin.sym} 100 1380 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 400 1350 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1320 0 1 {name=l89 sig_type=std_logic lab=shi}
C {lab_pin.sym} 400 1380 0 1 {name=l90 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 700 1350 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 1320 0 1 {name=l91 sig_type=std_logic lab=iout}
C {lab_pin.sym} 700 1380 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1000 1350 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1320 0 1 {name=l93 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1000 1380 0 1 {name=l94 sig_type=std_logic lab=vssa}
