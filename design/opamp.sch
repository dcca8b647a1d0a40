v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias mirror} 0 -90 0 0 0.3 0.3 {}
T {pmos input pair} 0 110 0 0 0.3 0.3 {}
T {miller compensation} 0 520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -80 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=1u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M3 l=1u w=320u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M4 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=first}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 200 0 0 {name=M5 l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 240 200 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 170 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 200 0 1 {name=l20 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M6 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=first}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=M7 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 240 400 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 280 430 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 400 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=M8 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 400 0 0 {name=l30 sig_type=std_logic lab=first}
C {lab_pin.sym} 540 430 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 400 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=1u l=20u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l33 sig_type=std_logic lab=first}
C {lab_pin.sym} 0 630 0 0 {name=l34 sig_type=std_logic lab=zero}
C {sg13g2_pr/cap_cmim.sym} 260 600 0 0 {name=C1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l35 sig_type=std_logic lab=zero}
C {lab_pin.sym} 260 630 0 0 {name=l36 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 830 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 260 800 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l39 sig_type=std_logic lab=first}
C {lab_pin.sym} 260 830 0 0 {name=l40 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l41 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 830 0 0 {name=l42 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 780 800 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 770 0 0 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 830 0 0 {name=l44 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1040 800 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 830 0 0 {name=l46 sig_type=std_logic lab=vssa}
