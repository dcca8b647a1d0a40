v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vdda}
C {iopin.sym} -300 -270 0 0 {name=p7 lab=vddd}
C {iopin.sym} -300 -240 0 0 {name=p8 lab=vssa}
C {ipin.sym} -300 -210 0 0 {name=p9 lab=in}
C {opin.sym} -300 -180 0 0 {name=p10 lab=out}
T {3.3 v inverter} 0 -10 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 120 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 120 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 150 0 1 {name=l3 sig_type=std_logic lab=inb}
C {lab_pin.sym} 120 120 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 120 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 90 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 340 120 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 380 150 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 120 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {output inverter on vddd} 0 220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 350 0 0 {name=M3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 320 0 1 {name=l9 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 80 350 0 0 {name=l10 sig_type=std_logic lab=inb}
C {lab_pin.sym} 120 380 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 350 0 1 {name=l12 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 350 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 320 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 350 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 380 380 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 350 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {wire loads} 0 450 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 580 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 550 0 1 {name=l17 sig_type=std_logic lab=inb}
C {lab_pin.sym} 100 610 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 360 580 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 550 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 610 0 1 {name=l20 sig_type=std_logic lab=vssa}
