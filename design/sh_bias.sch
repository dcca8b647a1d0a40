v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -350 0 0 {name=p1 lab=vdda}
C {iopin.sym} -1000 -320 0 0 {name=p2 lab=vssa}
C {ipin.sym} -1000 -290 0 0 {name=p3 lab=ibias}
C {ipin.sym} -1000 -260 0 0 {name=p4 lab=trim0}
C {ipin.sym} -1000 -230 0 0 {name=p5 lab=trim1}
C {ipin.sym} -1000 -200 0 0 {name=p6 lab=trim2}
C {ipin.sym} -1000 -170 0 0 {name=p7 lab=trim3}
C {ipin.sym} -1000 -140 0 0 {name=p8 lab=trim4}
C {opin.sym} -1000 -110 0 0 {name=p9 lab=pbc}
C {opin.sym} -1000 -80 0 0 {name=p10 lab=pcas}
C {opin.sym} -1000 -50 0 0 {name=p11 lab=nmc}
C {opin.sym} -1000 -20 0 0 {name=p12 lab=nb}
C {opin.sym} -1000 10 0 0 {name=p13 lab=vref}
C {opin.sym} -1000 40 0 0 {name=p14 lab=nf}
C {opin.sym} -1000 70 0 0 {name=p15 lab=nfc}
C {opin.sym} -1000 100 0 0 {name=p16 lab=pmc}
C {iopin.sym} -1000 130 0 0 {name=p17 lab=cx}
C {iopin.sym} -1000 160 0 0 {name=p18 lab=ts1}
T {input diode and basic bias} -140 -390 0 0 0.4 0.4 {}
T {nb is fed from an uncascoded source, so the bias cannot rest at zero current} -140 -351 0 0 0.25 0.25 {}
T {cascode and sink gate bias} 700 -390 0 0 0.4 0.4 {}
T {the rppd in each diode source sets the headroom of the device it biases} 700 -351 0 0 0.25 0.25 {}
T {pair cascode bias} 1820 -390 0 0 0.4 0.4 {}
T {a replica of the follower level sets the pair cascode gates, so the pair keeps its headroom as vdda moves} 1820 -351 0 0 0.25 0.25 {}
T {half-supply reference and input clamp} 2730 -390 0 0 0.4 0.4 {}
T {vref has a divider of its own, because the clamp pulls vdiv while an overload sits on cx} 2730 -351 0 0 0.25 0.25 {}
T {trim of 2Is} -140 390 0 0 0.4 0.4 {}
T {every unit is built from equal 0.99u fingers, because narrow-width effect made unequal widths unequal in current} -140 429 0 0 0.25 0.25 {}
T {trim4 is the sign bit: its unit sinks 16 steps from ts1 when set} -140 455 0 0 0.25 0.25 {}
T {decoupling} 2380 390 0 0 0.4 0.4 {}
N 0 -230 0 -160 {lab=pb1}
N 224 -230 224 -160 {lab=pbc}
N 448 -230 448 -160 {lab=nb}
N 840 -230 840 -160 {lab=pb5}
N 840 -100 840 -30 {lab=nmc}
N 840 30 840 100 {lab=rn5}
N 1064 -230 1064 -160 {lab=pb6}
N 1064 -100 1064 -30 {lab=nf}
N 1064 30 1064 100 {lab=rn6}
N 1288 -230 1288 -160 {lab=pb7}
N 1288 -100 1288 -30 {lab=nfc}
N 1288 30 1288 100 {lab=rn7}
N 1512 -230 1512 -160 {lab=rp8}
N 1512 -100 1512 -30 {lab=pmc}
N 1960 -230 1960 -160 {lab=brp}
N 2408 -230 2408 -160 {lab=grp}
N 2408 -100 2408 -30 {lab=pcas}
N 2800 -230 2800 -160 {lab=vdiv}
N 3136 -230 3136 -160 {lab=vdivref}
N 3472 -230 3472 -160 {lab=vref}
N 3696 -230 3696 -160 {lab=dn}
N 3920 -230 3920 -160 {lab=dp}
N 4144 -230 4144 -160 {lab=cx}
N 0 615 0 685 {lab=tq0}
N 196 615 196 685 {lab=tb0}
N 420 615 420 685 {lab=tq1}
N 616 615 616 685 {lab=tb1}
N 840 615 840 685 {lab=tq2}
N 1036 615 1036 685 {lab=tb2}
N 1260 615 1260 685 {lab=tq3}
N 1456 615 1456 685 {lab=tb3}
N 1820 615 1820 685 {lab=tq4}
N 264 -130 408 -130 {lab=nb}
N 0 -260 60 -260 {lab=vdda}
N 0 -130 60 -130 {lab=vdda}
N 224 -260 284 -260 {lab=vdda}
N 224 -130 164 -130 {lab=vssa}
N 448 -260 508 -260 {lab=vdda}
N 448 -130 508 -130 {lab=vssa}
N 840 -260 900 -260 {lab=vdda}
N 840 -130 900 -130 {lab=vdda}
N 840 0 900 0 {lab=vssa}
N 1064 -260 1124 -260 {lab=vdda}
N 1064 -130 1124 -130 {lab=vdda}
N 1064 0 1124 0 {lab=vssa}
N 1288 -260 1348 -260 {lab=vdda}
N 1288 -130 1348 -130 {lab=vdda}
N 1288 0 1348 0 {lab=vssa}
N 1512 -130 1572 -130 {lab=vdda}
N 1512 0 1572 0 {lab=vssa}
N 1960 -130 2020 -130 {lab=vssa}
N 2184 -260 2244 -260 {lab=vdda}
N 2408 -260 2468 -260 {lab=vssa}
N 2408 0 2468 0 {lab=vssa}
N 3696 -260 3756 -260 {lab=vdda}
N 3696 -130 3756 -130 {lab=vssa}
N 3920 -260 3980 -260 {lab=vdiv}
N 3920 -130 3980 -130 {lab=vssa}
N 4144 -260 4204 -260 {lab=vssa}
N 4144 -130 4204 -130 {lab=cx}
N 0 585 60 585 {lab=vdda}
N 0 715 60 715 {lab=vdda}
N 196 585 256 585 {lab=vdda}
N 196 715 256 715 {lab=vssa}
N 420 585 480 585 {lab=vdda}
N 420 715 480 715 {lab=vdda}
N 616 585 676 585 {lab=vdda}
N 616 715 676 715 {lab=vssa}
N 840 585 900 585 {lab=vdda}
N 840 715 900 715 {lab=vdda}
N 1036 585 1096 585 {lab=vdda}
N 1036 715 1096 715 {lab=vssa}
N 1260 585 1320 585 {lab=vdda}
N 1260 715 1320 715 {lab=vdda}
N 1456 585 1516 585 {lab=vdda}
N 1456 715 1516 715 {lab=vssa}
N 1820 585 1880 585 {lab=vssa}
N 1820 715 1880 715 {lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -260 0 0 {name=MB1 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -130 0 0 {name=MB1C l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 204 -260 0 0 {name=MB2 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 244 -130 0 1 {name=MN2 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 428 -260 0 0 {name=MB3 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 428 -130 0 0 {name=MN1 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -260 0 0 {name=MB5 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -130 0 0 {name=MB5C l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 0 0 0 {name=MN5 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 840 130 0 0 {name=RN5 w=0.500e-6 l=73.077e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1044 -260 0 0 {name=MB6 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1044 -130 0 0 {name=MB6C l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1044 0 0 0 {name=MN6 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1064 130 0 0 {name=RN6 w=0.500e-6 l=38.462e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1268 -260 0 0 {name=MB7 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1268 -130 0 0 {name=MB7C l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1268 0 0 0 {name=MN7 l=2u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1288 130 0 0 {name=RN7 w=0.500e-6 l=38.462e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1512 -260 0 0 {name=RP8 w=0.500e-6 l=76.923e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1492 -130 0 0 {name=MP8 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1492 0 0 0 {name=MN8 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1960 -260 0 0 {name=RR1 w=0.500e-6 l=230.769e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 -130 0 0 {name=MN9 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2164 -260 0 0 {name=MHR l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2388 -260 0 0 {name=MR1 l=0.45u w=10.67u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2408 -130 0 0 {name=RR2 w=0.500e-6 l=61.538e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2388 0 0 0 {name=MN10 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2800 -260 0 0 {name=RD1 w=0.500e-6 l=192.000e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 -130 0 0 {name=RD2 w=0.500e-6 l=192.000e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2968 -130 0 0 {name=CD model=cap_cmim w=20.00e-6 l=20.00e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3472 -260 0 0 {name=RF w=0.500e-6 l=96.000e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3472 -130 0 0 {name=CF model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3676 -260 0 0 {name=MDP1 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3676 -130 0 0 {name=MDN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -260 0 0 {name=MDP2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -130 0 0 {name=MDN2 l=2u w=22u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4124 -260 0 0 {name=MDN3 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4124 -130 0 0 {name=MDP3 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 585 0 0 {name=MTR0 l=2u w=0.99u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 715 0 0 {name=MTS0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 176 585 0 0 {name=MI0P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 176 715 0 0 {name=MI0N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 585 0 0 {name=MTR1 l=2u w=1.98u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 715 0 0 {name=MTS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 596 585 0 0 {name=MI1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 596 715 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 585 0 0 {name=MTR2 l=2u w=3.96u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 715 0 0 {name=MTS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1016 585 0 0 {name=MI2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1016 715 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 585 0 0 {name=MTR3 l=2u w=7.92u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 715 0 0 {name=MTS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1436 585 0 0 {name=MI3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1436 715 0 0 {name=MI3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 585 0 0 {name=MTS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 715 0 0 {name=MTR4 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2450 585 0 0 {name=CB1 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2646 585 0 0 {name=CB2 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2842 585 0 0 {name=CB3 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3038 585 0 0 {name=CB4 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3234 585 0 0 {name=CB5 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3430 585 0 0 {name=CB6 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3626 585 0 0 {name=CB7 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -40 -260 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -290 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 60 -260 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 -100 0 1 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -40 -130 0 0 {name=l5 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 60 -130 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 184 -260 0 0 {name=l7 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 224 -290 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 284 -260 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 224 -100 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 164 -130 0 0 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 408 -260 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 448 -290 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 508 -260 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 448 -100 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 508 -130 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 -260 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 -290 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 900 -260 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 -130 0 0 {name=l20 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 900 -130 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 0 0 0 {name=l22 sig_type=std_logic lab=nmc}
C {lab_pin.sym} 900 0 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 840 160 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1024 -260 0 0 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1064 -290 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1124 -260 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1024 -130 0 0 {name=l28 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 1124 -130 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1024 0 0 0 {name=l30 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1124 0 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1064 160 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1248 -260 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1288 -290 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1348 -260 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1248 -130 0 0 {name=l36 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 1348 -130 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1248 0 0 0 {name=l38 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 1348 0 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1288 160 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1512 -290 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1472 -130 0 0 {name=l42 sig_type=std_logic lab=pmc}
C {lab_pin.sym} 1572 -130 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1472 0 0 0 {name=l44 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1512 30 0 1 {name=l45 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1572 0 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1960 -290 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 -130 0 0 {name=l48 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1960 -100 0 1 {name=l49 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2020 -130 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2184 -230 0 1 {name=l51 sig_type=std_logic lab=brp}
C {lab_pin.sym} 2144 -260 0 0 {name=l52 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2184 -290 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2244 -260 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2408 -290 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2368 -260 0 0 {name=l56 sig_type=std_logic lab=brp}
C {lab_pin.sym} 2468 -260 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2368 0 0 0 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2408 30 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2468 0 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2800 -290 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2800 -100 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2968 -160 0 1 {name=l63 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 2968 -100 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3472 -290 0 1 {name=l65 sig_type=std_logic lab=vdivref}
C {lab_pin.sym} 3472 -100 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3656 -260 0 0 {name=l67 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3696 -290 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3756 -260 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3656 -130 0 0 {name=l70 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3696 -100 0 1 {name=l71 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 3756 -130 0 1 {name=l72 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3880 -260 0 0 {name=l73 sig_type=std_logic lab=dp}
C {lab_pin.sym} 3920 -290 0 1 {name=l74 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 3980 -260 0 1 {name=l75 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 3880 -130 0 0 {name=l76 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3920 -100 0 1 {name=l77 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3980 -130 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4144 -290 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 4104 -260 0 0 {name=l80 sig_type=std_logic lab=dn}
C {lab_pin.sym} 4204 -260 0 1 {name=l81 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4144 -100 0 1 {name=l82 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 4104 -130 0 0 {name=l83 sig_type=std_logic lab=dp}
C {lab_pin.sym} 4204 -130 0 1 {name=l84 sig_type=std_logic lab=cx}
C {lab_pin.sym} -40 585 0 0 {name=l85 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 555 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 60 585 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 745 0 1 {name=l88 sig_type=std_logic lab=ts1}
C {lab_pin.sym} -40 715 0 0 {name=l89 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 60 715 0 1 {name=l90 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 156 585 0 0 {name=l91 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 196 555 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 256 585 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 156 715 0 0 {name=l94 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 196 745 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 256 715 0 1 {name=l96 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 585 0 0 {name=l97 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 555 0 1 {name=l98 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 585 0 1 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 745 0 1 {name=l100 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 380 715 0 0 {name=l101 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 480 715 0 1 {name=l102 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 576 585 0 0 {name=l103 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 616 555 0 1 {name=l104 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 676 585 0 1 {name=l105 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 576 715 0 0 {name=l106 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 616 745 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 676 715 0 1 {name=l108 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 585 0 0 {name=l109 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 555 0 1 {name=l110 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 900 585 0 1 {name=l111 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 840 745 0 1 {name=l112 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 800 715 0 0 {name=l113 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 900 715 0 1 {name=l114 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 996 585 0 0 {name=l115 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1036 555 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1096 585 0 1 {name=l117 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 996 715 0 0 {name=l118 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1036 745 0 1 {name=l119 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1096 715 0 1 {name=l120 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 585 0 0 {name=l121 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1260 555 0 1 {name=l122 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 585 0 1 {name=l123 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1260 745 0 1 {name=l124 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1220 715 0 0 {name=l125 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1320 715 0 1 {name=l126 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1416 585 0 0 {name=l127 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1456 555 0 1 {name=l128 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1516 585 0 1 {name=l129 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1416 715 0 0 {name=l130 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1456 745 0 1 {name=l131 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1516 715 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 555 0 1 {name=l133 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1780 585 0 0 {name=l134 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1880 585 0 1 {name=l135 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 715 0 0 {name=l136 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 745 0 1 {name=l137 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1880 715 0 1 {name=l138 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2450 555 0 1 {name=l139 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2450 615 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2646 555 0 1 {name=l141 sig_type=std_logic lab=nmc}
C {lab_pin.sym} 2646 615 0 1 {name=l142 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2842 555 0 1 {name=l143 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 2842 615 0 1 {name=l144 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3038 555 0 1 {name=l145 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3038 615 0 1 {name=l146 sig_type=std_logic lab=pmc}
C {lab_pin.sym} 3234 555 0 1 {name=l147 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3234 615 0 1 {name=l148 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 3430 555 0 1 {name=l149 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3430 615 0 1 {name=l150 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3626 555 0 1 {name=l151 sig_type=std_logic lab=dp}
C {lab_pin.sym} 3626 615 0 1 {name=l152 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 0 -230 0 1 {name=l153 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 224 -230 0 1 {name=l154 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 448 -230 0 1 {name=l155 sig_type=std_logic lab=nb}
C {lab_pin.sym} 840 -230 0 1 {name=l156 sig_type=std_logic lab=pb5}
C {lab_pin.sym} 840 -100 0 1 {name=l157 sig_type=std_logic lab=nmc}
C {lab_pin.sym} 840 30 0 1 {name=l158 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 1064 -230 0 1 {name=l159 sig_type=std_logic lab=pb6}
C {lab_pin.sym} 1064 -100 0 1 {name=l160 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1064 30 0 1 {name=l161 sig_type=std_logic lab=rn6}
C {lab_pin.sym} 1288 -230 0 1 {name=l162 sig_type=std_logic lab=pb7}
C {lab_pin.sym} 1288 -100 0 1 {name=l163 sig_type=std_logic lab=nfc}
C {lab_pin.sym} 1288 30 0 1 {name=l164 sig_type=std_logic lab=rn7}
C {lab_pin.sym} 1512 -230 0 1 {name=l165 sig_type=std_logic lab=rp8}
C {lab_pin.sym} 1512 -100 0 1 {name=l166 sig_type=std_logic lab=pmc}
C {lab_pin.sym} 1960 -230 0 1 {name=l167 sig_type=std_logic lab=brp}
C {lab_pin.sym} 2408 -230 0 1 {name=l168 sig_type=std_logic lab=grp}
C {lab_pin.sym} 2408 -100 0 1 {name=l169 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2800 -230 0 1 {name=l170 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 3472 -230 0 1 {name=l171 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3696 -230 0 1 {name=l172 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3920 -230 0 1 {name=l173 sig_type=std_logic lab=dp}
C {lab_pin.sym} 4144 -230 0 1 {name=l174 sig_type=std_logic lab=cx}
C {lab_pin.sym} 0 615 0 1 {name=l175 sig_type=std_logic lab=tq0}
C {lab_pin.sym} 196 615 0 1 {name=l176 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 420 615 0 1 {name=l177 sig_type=std_logic lab=tq1}
C {lab_pin.sym} 616 615 0 1 {name=l178 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 840 615 0 1 {name=l179 sig_type=std_logic lab=tq2}
C {lab_pin.sym} 1036 615 0 1 {name=l180 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1260 615 0 1 {name=l181 sig_type=std_logic lab=tq3}
C {lab_pin.sym} 1456 615 0 1 {name=l182 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1820 615 0 1 {name=l183 sig_type=std_logic lab=tq4}
C {lab_pin.sym} 264 -130 0 1 {name=l184 sig_type=std_logic lab=nb}
C {sg13g2_pr/rppd.sym} 3136 -260 0 0 {name=RD3 w=0.500e-6 l=192.000e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3136 -130 0 0 {name=RD4 w=0.500e-6 l=192.000e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3304 -130 0 0 {name=CD2 model=cap_cmim w=20.00e-6 l=20.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3136 -290 0 1 {name=l200 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3136 -100 0 1 {name=l201 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3136 -230 0 1 {name=l202 sig_type=std_logic lab=vdivref}
C {lab_pin.sym} 3304 -160 0 1 {name=l203 sig_type=std_logic lab=vdivref}
C {lab_pin.sym} 3304 -100 0 1 {name=l204 sig_type=std_logic lab=vssa}
