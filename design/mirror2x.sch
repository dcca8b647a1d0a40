v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -640 -40 -640 {}
N -160 380 -40 380 {}
N -40 -640 20 -640 {}
N -40 380 180 380 {}
N 20 -640 20 -590 {}
N 20 -530 20 -490 {}
N 20 -430 20 -400 {}
N -20 -460 -20 -400 {}
N -160 -400 -20 -400 {}
N -20 -400 20 -400 {}
N 20 -460 50 -460 {}
N 180 -640 180 -590 {}
N 180 -530 180 -490 {}
N 180 -430 180 250 {}
N 180 330 180 380 {}
N 140 300 140 250 {}
N 140 250 180 250 {}
N 180 -460 210 -460 {}
N 180 300 210 300 {}
N 340 -640 340 -590 {}
N 340 -530 340 -490 {}
N 340 -430 340 -300 {}
N 340 330 340 380 {}
N 300 300 300 230 {}
N 300 230 340 230 {}
N 340 -460 370 -460 {}
N 340 300 370 300 {}
N 340 -300 380 -300 {}
N 20 -400 40 -400 {}
N 40 -400 40 -500 {}
N 40 -500 140 -500 {}
N 140 -500 140 -460 {}
N 140 -500 300 -500 {}
N 300 -500 300 -460 {}
N 500 -640 500 -490 {}
N 500 -430 500 -400 {}
N 500 330 500 380 {}
N 460 -460 460 -400 {}
N 460 -400 500 -400 {}
N 500 -460 530 -460 {}
N 500 300 530 300 {}
N 500 -300 540 -300 {}
N 660 -640 660 -590 {}
N 660 -530 660 -490 {}
N 660 -430 660 -400 {}
N 660 330 660 380 {}
N 620 -460 620 -400 {}
N 620 -400 660 -400 {}
N 660 -460 690 -460 {}
N 660 300 690 300 {}
N 660 -300 700 -300 {}
N 180 250 460 250 {}
N 460 250 460 300 {}
N 460 250 620 250 {}
N 620 250 620 300 {}
N 820 -640 820 -330 {}
N 820 -270 820 -150 {}
N 820 30 820 380 {}
N 820 -150 900 -150 {}
N 900 -150 900 -30 {}
N 900 30 900 380 {}
N 820 -100 760 -100 {}
N 1060 -640 1240 -640 {}
N 1060 380 1140 380 {}
N 1240 -640 1240 -490 {}
N 1240 -430 1240 -380 {}
N 1140 -380 1240 -380 {}
N 1240 -380 1340 -380 {}
N 1140 -380 1140 -330 {}
N 1340 -380 1340 -330 {}
N 1140 -270 1140 -100 {}
N 1340 -270 1340 220 {}
N 1140 330 1140 380 {}
N 1340 330 1340 380 {}
N 1100 300 1100 240 {}
N 1100 240 1300 240 {}
N 1300 300 1300 240 {}
N 1300 240 1300 220 {}
N 1300 220 1340 220 {}
N 1140 -60 1100 -60 {}
N 1240 -460 1270 -460 {}
N 1140 -300 1170 -300 {}
N 1340 -300 1370 -300 {}
N 1140 300 1170 300 {}
N 1340 300 1370 300 {}
N 1200 -460 1160 -460 {}
N 1100 -300 1060 -300 {}
N 1300 -300 1260 -300 {}
N 1140 -100 1480 -100 {}
N 1480 -100 1480 -30 {}
N 1480 30 1480 110 {}
N 1480 170 1480 380 {}
N 1480 -100 1540 -100 {}
N 1540 -100 1540 -160 {}
N 1540 -160 1620 -160 {}
N 1620 -160 1620 -130 {}
N 1620 -70 1620 -30 {}
N 1840 -640 1920 -640 {}
N 1840 380 2020 380 {}
N 1920 -640 1920 -590 {}
N 1920 -530 1920 -490 {}
N 1920 -430 1920 -390 {}
N 1920 -330 1920 -240 {}
N 1880 -460 1840 -460 {}
N 1880 -360 1840 -360 {}
N 1920 -460 1950 -460 {}
N 1920 -360 1950 -360 {}
N 1920 -240 1920 -130 {}
N 1920 -240 1840 -240 {}
N 1880 -100 1840 -100 {}
N 1920 -100 1950 -100 {}
N 1920 -70 1960 -70 {}
N 2140 -640 2500 -640 {}
N 2140 380 2220 380 {}
N 2220 60 2220 120 {}
N 2220 230 2220 270 {}
N 2220 330 2220 380 {}
N 2220 200 2250 200 {}
N 2220 300 2250 300 {}
N 2180 300 2160 300 {}
N 2160 300 2160 260 {}
N 2160 260 2160 120 {}
N 2160 120 2220 120 {}
N 2220 60 2160 60 {}
N 2420 -240 2420 170 {}
N 2420 230 2420 270 {}
N 2420 330 2420 380 {}
N 2420 200 2450 200 {}
N 2420 300 2450 300 {}
N 2580 -240 2580 170 {}
N 2580 230 2580 270 {}
N 2580 330 2580 380 {}
N 2580 200 2610 200 {}
N 2580 300 2610 300 {}
N 2160 260 2380 260 {}
N 2380 260 2380 300 {}
N 2380 260 2540 260 {}
N 2540 260 2540 300 {}
N 2500 -640 2500 -590 {}
N 2500 -530 2500 -490 {}
N 2500 -430 2500 -390 {}
N 2500 -330 2500 -240 {}
N 2460 -460 2420 -460 {}
N 2460 -360 2420 -360 {}
N 2500 -460 2530 -460 {}
N 2500 -360 2530 -360 {}
N 2420 -240 2500 -240 {}
N 2500 -240 2580 -240 {}
N 2580 -240 2640 -240 {}
N 2180 200 2140 200 {}
N 2380 200 2340 200 {}
N 2540 200 2500 200 {}
N 2780 -640 2940 -640 {}
N 2780 380 2860 380 {}
N 2860 -240 2860 170 {}
N 2860 230 2860 270 {}
N 2860 330 2860 380 {}
N 2860 200 2890 200 {}
N 2860 300 2890 300 {}
N 3020 -240 3020 170 {}
N 3020 230 3020 270 {}
N 3020 330 3020 380 {}
N 3020 200 3050 200 {}
N 3020 300 3050 300 {}
N 2940 -640 2940 -590 {}
N 2940 -530 2940 -490 {}
N 2940 -430 2940 -390 {}
N 2940 -330 2940 -240 {}
N 2900 -460 2860 -460 {}
N 2900 -360 2860 -360 {}
N 2940 -460 2970 -460 {}
N 2940 -360 2970 -360 {}
N 2860 -240 2940 -240 {}
N 2940 -240 3020 -240 {}
N 3020 -240 3080 -240 {}
N 2820 200 2780 200 {}
N 2980 200 2940 200 {}
N 2820 300 2780 300 {}
N 2980 300 2940 300 {}
N 3260 -640 3420 -640 {}
N 3260 380 3340 380 {}
N 3340 -240 3340 170 {}
N 3340 230 3340 270 {}
N 3340 330 3340 380 {}
N 3340 200 3370 200 {}
N 3340 300 3370 300 {}
N 3500 -240 3500 170 {}
N 3500 230 3500 270 {}
N 3500 330 3500 380 {}
N 3500 200 3530 200 {}
N 3500 300 3530 300 {}
N 3420 -640 3420 -590 {}
N 3420 -530 3420 -490 {}
N 3420 -430 3420 -390 {}
N 3420 -330 3420 -240 {}
N 3380 -460 3340 -460 {}
N 3380 -360 3340 -360 {}
N 3420 -460 3450 -460 {}
N 3420 -360 3450 -360 {}
N 3340 -240 3420 -240 {}
N 3420 -240 3500 -240 {}
N 3500 -240 3560 -240 {}
N 3300 200 3260 200 {}
N 3460 200 3420 200 {}
N 3300 300 3260 300 {}
N 3460 300 3420 300 {}
N 0 610 0 570 {}
N 0 670 0 710 {}
N 160 610 160 570 {}
N 160 670 160 710 {}
N 320 610 320 570 {}
N 320 670 320 710 {}
N 480 610 480 570 {}
N 480 670 480 710 {}
N 640 610 640 570 {}
N 640 670 640 710 {}
N 800 610 800 570 {}
N 800 670 800 710 {}
N 960 610 960 570 {}
N 960 670 960 710 {}
N 1120 610 1120 570 {}
N 1120 670 1120 710 {}
N 1280 610 1280 570 {}
N 1280 670 1280 710 {}
N 3840 -240 3800 -240 {}
N 3840 -200 3800 -200 {}
N 3840 -160 3800 -160 {}
N -160 -100 -120 -100 {}
N 500 -640 660 -640 {}
N 340 -640 500 -640 {}
N 180 -640 340 -640 {}
N 20 -640 180 -640 {}
N 820 380 900 380 {}
N 340 380 500 380 {}
N 180 380 340 380 {}
N 180 250 180 270 {}
N 340 -300 340 230 {}
N 500 -400 500 -300 {}
N 660 -400 660 -300 {}
N 820 -100 820 -30 {}
N 820 -150 820 -100 {}
N 1240 -640 1700 -640 {}
N 1140 380 1340 380 {}
N 1140 -100 1140 -60 {}
N 1340 220 1340 270 {}
N 1920 -640 2020 -640 {}
N 2500 -640 2700 -640 {}
N 2220 380 2420 380 {}
N 2220 120 2220 170 {}
N 2940 -640 3200 -640 {}
N 2860 380 3020 380 {}
N 3420 -640 3680 -640 {}
N 3340 380 3500 380 {}
N 820 -640 940 -640 {}
N 660 -640 820 -640 {}
N 900 380 940 380 {}
N 660 380 820 380 {}
N 500 380 660 380 {}
N 340 230 340 270 {}
N 500 -300 500 270 {}
N 660 -300 660 270 {}
N 1340 380 1480 380 {}
N 1140 -60 1140 270 {}
N 2580 380 2700 380 {}
N 2420 380 2580 380 {}
N 3020 380 3200 380 {}
N 3500 380 3680 380 {}
N 1480 380 1700 380 {}
T {bias from ibias} -40 -760 0 0 0.4 0.4 {}
T {soft cascode bias, 1/5 um} 360 120 0 0 0.25 0.25 {}
T {vdda/2 for the input} 840 -200 0 0 0.25 0.25 {}
T {input regulation amplifier} 1060 -760 0 0 0.4 0.4 {}
T {loop zero, 10 kOhm with 9 x 9 um} 1500 -30 0 0 0.25 0.25 {}
T {probe stub for the loop gain} 1640 -60 0 0 0.25 0.25 {}
T {common-gate input} 1840 -760 0 0 0.4 0.4 {}
T {60 uA offset, MPcg on at -40 uA at ss} 1960 -280 0 0 0.25 0.25 {}
T {R = 77 um / units - 0.2 um of heads} 1960 -710 0 0 0.25 0.25 {}
T {100 uA, twice the offset less one dac unit} 2560 -300 0 0 0.25 0.25 {}
T {130 uA, twice the offset and 5 uA} 2980 -300 0 0 0.25 0.25 {}
T {110 uA, twice the offset less 5 uA} 3460 -300 0 0 0.25 0.25 {}
T {2x mirror} 2140 -760 0 0 0.4 0.4 {}
T {4/1 um units keep node d fast} 2260 430 0 0 0.25 0.25 {}
T {cmp_lo threshold} 2780 -760 0 0 0.4 0.4 {}
T {cmp_hi threshold} 3260 -760 0 0 0.4 0.4 {}
T {sinks drawn as the diode so that the thresholds track} 2860 430 0 0 0.25 0.25 {}
T {wire loads} -40 500 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 20 -560 0 0 {name=Rref w=0.5e-6 l=7.7e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=MPref l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 180 -560 0 0 {name=Rbn w=0.5e-6 l=7.7e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -460 0 0 {name=MPbn l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 300 0 0 {name=MNbn l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 340 -560 0 0 {name=Rbc w=0.5e-6 l=7.7e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -460 0 0 {name=MPbc l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 300 0 0 {name=MNbc l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -460 0 0 {name=MPb0 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 300 0 0 {name=MNb0 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 -560 0 0 {name=Rpc w=0.5e-6 l=7.7e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -460 0 0 {name=MPpc l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 300 0 0 {name=MNpc l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 820 -300 0 0 {name=Rvr1 w=0.5e-6 l=380e-6 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 820 0 0 0 {name=Rvr2 w=0.5e-6 l=380e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cvr model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -460 0 0 {name=MPtail l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -300 0 0 {name=MPa l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -300 0 0 {name=MPb l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 300 0 0 {name=MNla l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 300 0 0 {name=MNlb l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1480 0 0 0 {name=Rz w=0.5e-6 l=20e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1480 140 0 0 {name=Cc model=cap_cmim w=9e-06 l=9e-06 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} 1620 -100 0 0 {name=Rg w=1e-6 l=2e-6 model=rsil body=vssa spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1920 -560 0 0 {name=Rin w=0.5e-6 l=1.264e-05 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -460 0 0 {name=MPin l=2u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -360 0 0 {name=MPCin l=0.5u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -100 0 0 {name=MPcg l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MNc1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MNciouta l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MNiouta l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 200 0 0 {name=MNcioutb l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 300 0 0 {name=MNioutb l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2500 -560 0 0 {name=Riout w=0.5e-6 l=7.49e-06 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -460 0 0 {name=MPiout l=2u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -360 0 0 {name=MPCiout l=0.5u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 200 0 0 {name=MNccmp_loa l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 300 0 0 {name=MNcmp_loa l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MNccmp_lob l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 300 0 0 {name=MNcmp_lob l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2940 -560 0 0 {name=Rcmp_lo w=0.5e-6 l=5.705e-06 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -460 0 0 {name=MPcmp_lo l=2u w=104u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -360 0 0 {name=MPCcmp_lo l=0.5u w=104u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 200 0 0 {name=MNccmp_hia l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 300 0 0 {name=MNcmp_hia l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 200 0 0 {name=MNccmp_hib l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 300 0 0 {name=MNcmp_hib l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3420 -560 0 0 {name=Rcmp_hi w=0.5e-6 l=6.785e-06 model=rppd body=vdda spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -460 0 0 {name=MPcmp_hi l=2u w=88u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -360 0 0 {name=MPCcmp_hi l=0.5u w=88u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 160 640 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 640 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 480 640 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 640 640 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 640 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 640 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1120 640 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1280 640 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {ipin.sym} -160 -400 0 0 {name=p1 lab=ibias}
C {iopin.sym} -160 -640 0 0 {name=p2 lab=vdda}
C {iopin.sym} -160 380 0 0 {name=p3 lab=vssa}
C {opin.sym} 3840 -240 0 0 {name=p4 lab=iout}
C {opin.sym} 3840 -200 0 0 {name=p5 lab=cmp_lo}
C {opin.sym} 3840 -160 0 0 {name=p6 lab=cmp_hi}
C {ipin.sym} -160 -100 0 0 {name=p7 lab=iin}
C {lab_pin.sym} -40 -640 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -40 380 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 50 -460 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 210 -460 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 210 300 0 1 {name=l5 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 370 -460 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 370 300 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 -300 0 1 {name=l8 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 530 -460 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 530 300 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 -300 0 1 {name=l11 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 690 -460 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 690 300 0 1 {name=l13 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 -300 0 1 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 760 -100 0 0 {name=l15 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1060 -640 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1060 380 0 0 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1240 -380 0 1 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1100 -60 0 0 {name=l19 sig_type=std_logic lab=h}
C {lab_pin.sym} 1270 -460 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1170 -300 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1370 -300 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1170 300 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1370 300 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1160 -460 0 0 {name=l25 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 1060 -300 0 0 {name=l26 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1260 -300 0 0 {name=l27 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1620 -30 0 1 {name=l28 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1840 -640 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1840 380 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1840 -460 0 0 {name=l31 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1840 -360 0 0 {name=l32 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1950 -460 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1950 -360 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1840 -240 0 0 {name=l35 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1840 -100 0 0 {name=l36 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1950 -100 0 1 {name=l37 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1960 -70 0 1 {name=l38 sig_type=std_logic lab=d}
C {lab_pin.sym} 2140 -640 0 0 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2140 380 0 0 {name=l40 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2250 200 0 1 {name=l41 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2250 300 0 1 {name=l42 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2160 60 0 0 {name=l43 sig_type=std_logic lab=d}
C {lab_pin.sym} 2450 200 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2450 300 0 1 {name=l45 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2610 200 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2610 300 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2420 -460 0 0 {name=l48 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2420 -360 0 0 {name=l49 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2530 -460 0 1 {name=l50 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2530 -360 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2640 -240 0 1 {name=l52 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2140 200 0 0 {name=l53 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2340 200 0 0 {name=l54 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2500 200 0 0 {name=l55 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2780 -640 0 0 {name=l56 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2780 380 0 0 {name=l57 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2890 200 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2890 300 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3050 200 0 1 {name=l60 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3050 300 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2860 -460 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2860 -360 0 0 {name=l63 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2970 -460 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2970 -360 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3080 -240 0 1 {name=l66 sig_type=std_logic lab=cmp_lo}
C {lab_pin.sym} 2780 200 0 0 {name=l67 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2940 200 0 0 {name=l68 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2780 300 0 0 {name=l69 sig_type=std_logic lab=d}
C {lab_pin.sym} 2940 300 0 0 {name=l70 sig_type=std_logic lab=d}
C {lab_pin.sym} 3260 -640 0 0 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3260 380 0 0 {name=l72 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3370 200 0 1 {name=l73 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3370 300 0 1 {name=l74 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3530 200 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3530 300 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3340 -460 0 0 {name=l77 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3340 -360 0 0 {name=l78 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3450 -460 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3450 -360 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3560 -240 0 1 {name=l81 sig_type=std_logic lab=cmp_hi}
C {lab_pin.sym} 3260 200 0 0 {name=l82 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 3420 200 0 0 {name=l83 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 3260 300 0 0 {name=l84 sig_type=std_logic lab=d}
C {lab_pin.sym} 3420 300 0 0 {name=l85 sig_type=std_logic lab=d}
C {lab_pin.sym} 0 570 0 1 {name=l86 sig_type=std_logic lab=iin}
C {lab_pin.sym} 0 710 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 160 570 0 1 {name=l88 sig_type=std_logic lab=d}
C {lab_pin.sym} 160 710 0 1 {name=l89 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 570 0 1 {name=l90 sig_type=std_logic lab=h}
C {lab_pin.sym} 320 710 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 570 0 1 {name=l92 sig_type=std_logic lab=iout}
C {lab_pin.sym} 480 710 0 1 {name=l93 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 640 570 0 1 {name=l94 sig_type=std_logic lab=cmp_lo}
C {lab_pin.sym} 640 710 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 800 570 0 1 {name=l96 sig_type=std_logic lab=cmp_hi}
C {lab_pin.sym} 800 710 0 1 {name=l97 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 960 570 0 1 {name=l98 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 960 710 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 570 0 1 {name=l100 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1120 710 0 1 {name=l101 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1280 570 0 1 {name=l102 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 710 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3800 -240 0 0 {name=l104 sig_type=std_logic lab=iout}
C {lab_pin.sym} 3800 -200 0 0 {name=l105 sig_type=std_logic lab=cmp_lo}
C {lab_pin.sym} 3800 -160 0 0 {name=l106 sig_type=std_logic lab=cmp_hi}
C {lab_pin.sym} -120 -100 0 1 {name=l107 sig_type=std_logic lab=iin}
