v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=vdda}
N -200 -60 1340 -60 {lab=vdda}
C {iopin.sym} -200 600 0 0 {name=p2 lab=vssa}
T {vssa has no device here; it is the substrate tie of the layout} -200 620 0 0 0.25 0.25 {}
C {ipin.sym} -200 420 0 0 {name=p3 lab=sel_lo}
N -200 420 -140 420 {lab=sel_lo}
C {lab_pin.sym} -140 420 0 1 {name=l1 sig_type=std_logic lab=sel_lo}
C {ipin.sym} -200 450 0 0 {name=p4 lab=sel_lob}
N -200 450 -140 450 {lab=sel_lob}
C {lab_pin.sym} -140 450 0 1 {name=l2 sig_type=std_logic lab=sel_lob}
C {ipin.sym} -200 480 0 0 {name=p5 lab=sel_hi}
N -200 480 -140 480 {lab=sel_hi}
C {lab_pin.sym} -140 480 0 1 {name=l3 sig_type=std_logic lab=sel_hi}
C {ipin.sym} -200 510 0 0 {name=p6 lab=sel_hib}
N -200 510 -140 510 {lab=sel_hib}
C {lab_pin.sym} -140 510 0 1 {name=l4 sig_type=std_logic lab=sel_hib}
C {ipin.sym} -200 360 0 0 {name=p7 lab=ibias}
C {opin.sym} 1340 480 0 0 {name=p8 lab=iout}
C {opin.sym} 1340 520 0 0 {name=p9 lab=dump}
T {reference diode} -160 -140 0 0 0.4 0.4 {}
T {4 x 10/22, a whole unit at 20 uA, so the gate line settles in about 0.2 us} -160 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 0 0 0 {name=MPref3 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 1 {name=l38 sig_type=std_logic lab=vdda}
N -120 -30 -120 -60 {lab=vdda}
N -160 0 -160 100 {lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 0 0 0 {name=MPref4 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 0 0 1 {name=l39 sig_type=std_logic lab=vdda}
N 0 -30 0 -60 {lab=vdda}
N -40 0 -40 100 {lab=vbp}
N -120 30 -120 60 {lab=xref}
N 0 30 0 60 {lab=xref}
N -120 60 0 60 {lab=xref}
N 0 60 120 60 {lab=xref}
N -160 100 -40 100 {lab=vbp}
N -40 100 80 100 {lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MPref1 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 0 0 1 {name=l5 sig_type=std_logic lab=vdda}
N 120 -30 120 -60 {lab=vdda}
N 80 0 80 100 {lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 0 0 0 {name=MPref2 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=vdda}
N 240 -30 240 -60 {lab=vdda}
N 200 0 200 100 {lab=vbp}
N 120 30 120 60 {lab=xref}
N 240 30 240 60 {lab=xref}
N 120 60 240 60 {lab=xref}
C {lab_wire.sym} 180 60 0 0 {name=l7 sig_type=std_logic lab=xref}
N 240 60 240 170 {lab=xref}
N 80 100 200 100 {lab=vbp}
N 200 100 320 100 {lab=vbp}
N 320 100 320 250 {lab=vbp}
C {lab_pin.sym} 320 100 0 1 {name=l8 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 200 0 0 {name=MPrefd l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 1 {name=l40 sig_type=std_logic lab=vdda}
N 80 170 80 150 {lab=xref}
C {lab_pin.sym} 80 150 0 1 {name=l41 sig_type=std_logic lab=xref}
N 80 230 80 250 {lab=vbp}
C {lab_pin.sym} 80 250 0 1 {name=l42 sig_type=std_logic lab=vbp}
N 40 200 20 200 {lab=ibias}
C {lab_pin.sym} 20 200 0 0 {name=l43 sig_type=std_logic lab=ibias}
T {2 x 16/1 as in a unit} 90 262 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 200 0 0 {name=MPrefc l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 200 0 1 {name=l9 sig_type=std_logic lab=vdda}
N 240 230 240 250 {lab=vbp}
N 240 250 240 270 {lab=vbp}
N 240 250 320 250 {lab=vbp}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=Rcas w=0.5e-6 l=45e-6 model=rppd body=vdda spiceprefix=X b=0 m=1}
T {Rcas holds the cascode gates} -140 250 0 0 0.25 0.25 {}
T {about 0.47 V below vbp} -140 270 0 0 0.25 0.25 {}
N 200 200 160 200 {lab=ibias}
N 160 200 160 360 {lab=ibias}
N 240 330 240 360 {lab=ibias}
N -200 360 160 360 {lab=ibias}
N 160 360 240 360 {lab=ibias}
T {unit lo} 420 -140 0 0 0.4 0.4 {}
T {4 x 10/22, 880 um2 for 0.05 % sigma} 420 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MPlo1 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 0 0 1 {name=l10 sig_type=std_logic lab=vdda}
N 460 -30 460 -60 {lab=vdda}
N 460 30 460 60 {lab=xlo}
N 420 0 420 100 {lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=MPlo2 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l11 sig_type=std_logic lab=vdda}
N 580 -30 580 -60 {lab=vdda}
N 580 30 580 60 {lab=xlo}
N 540 0 540 100 {lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 0 {name=MPlo3 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
N 700 -30 700 -60 {lab=vdda}
N 700 30 700 60 {lab=xlo}
N 660 0 660 100 {lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPlo4 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l13 sig_type=std_logic lab=vdda}
N 820 -30 820 -60 {lab=vdda}
N 820 30 820 60 {lab=xlo}
N 780 0 780 100 {lab=vbp}
N 460 60 580 60 {lab=xlo}
N 580 60 700 60 {lab=xlo}
N 700 60 820 60 {lab=xlo}
N 420 100 780 100 {lab=vbp}
C {lab_wire.sym} 520 60 0 0 {name=l14 sig_type=std_logic lab=xlo}
C {lab_pin.sym} 420 100 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=MPCloa l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 1 {name=l16 sig_type=std_logic lab=vdda}
N 580 60 580 170 {lab=xlo}
N 540 200 540 260 {lab=ibias}
N 580 230 580 290 {lab=slo}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 200 0 0 {name=MPClob l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 200 0 1 {name=l17 sig_type=std_logic lab=vdda}
N 700 60 700 170 {lab=xlo}
N 660 200 660 260 {lab=ibias}
N 700 230 700 290 {lab=slo}
N 540 260 660 260 {lab=ibias}
C {lab_pin.sym} 540 260 0 0 {name=l18 sig_type=std_logic lab=ibias}
N 580 290 700 290 {lab=slo}
C {lab_wire.sym} 640 290 0 0 {name=l19 sig_type=std_logic lab=slo}
T {2 x 16/1 cascodes} 840 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 400 0 0 {name=MPSloo l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 1 {name=l20 sig_type=std_logic lab=vdda}
N 580 290 580 370 {lab=slo}
N 540 400 540 440 {lab=sel_lo}
C {lab_pin.sym} 540 440 0 0 {name=l21 sig_type=std_logic lab=sel_lo}
N 580 430 580 480 {lab=iout}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 400 0 0 {name=MPSlod l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 400 0 1 {name=l22 sig_type=std_logic lab=vdda}
N 700 290 700 370 {lab=slo}
N 660 400 660 440 {lab=sel_lob}
C {lab_pin.sym} 660 440 0 0 {name=l23 sig_type=std_logic lab=sel_lob}
N 700 430 700 520 {lab=dump}
T {4/0.45 switches} 840 390 0 0 0.25 0.25 {}
T {full-swing gates} 840 410 0 0 0.25 0.25 {}
T {unit hi} 920 -140 0 0 0.4 0.4 {}
T {4 x 10/22, 880 um2 for 0.05 % sigma} 920 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 0 0 0 {name=MPhi1 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 0 0 1 {name=l24 sig_type=std_logic lab=vdda}
N 960 -30 960 -60 {lab=vdda}
N 960 30 960 60 {lab=xhi}
N 920 0 920 100 {lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 0 0 0 {name=MPhi2 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 1 {name=l25 sig_type=std_logic lab=vdda}
N 1080 -30 1080 -60 {lab=vdda}
N 1080 30 1080 60 {lab=xhi}
N 1040 0 1040 100 {lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 0 0 0 {name=MPhi3 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 0 0 1 {name=l26 sig_type=std_logic lab=vdda}
N 1200 -30 1200 -60 {lab=vdda}
N 1200 30 1200 60 {lab=xhi}
N 1160 0 1160 100 {lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MPhi4 l=22u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 1 {name=l27 sig_type=std_logic lab=vdda}
N 1320 -30 1320 -60 {lab=vdda}
N 1320 30 1320 60 {lab=xhi}
N 1280 0 1280 100 {lab=vbp}
N 960 60 1080 60 {lab=xhi}
N 1080 60 1200 60 {lab=xhi}
N 1200 60 1320 60 {lab=xhi}
N 920 100 1280 100 {lab=vbp}
C {lab_wire.sym} 1020 60 0 0 {name=l28 sig_type=std_logic lab=xhi}
C {lab_pin.sym} 920 100 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 200 0 0 {name=MPChia l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 1 {name=l30 sig_type=std_logic lab=vdda}
N 1080 60 1080 170 {lab=xhi}
N 1040 200 1040 260 {lab=ibias}
N 1080 230 1080 290 {lab=shi}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 200 0 0 {name=MPChib l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 200 0 1 {name=l31 sig_type=std_logic lab=vdda}
N 1200 60 1200 170 {lab=xhi}
N 1160 200 1160 260 {lab=ibias}
N 1200 230 1200 290 {lab=shi}
N 1040 260 1160 260 {lab=ibias}
C {lab_pin.sym} 1040 260 0 0 {name=l32 sig_type=std_logic lab=ibias}
N 1080 290 1200 290 {lab=shi}
C {lab_wire.sym} 1140 290 0 0 {name=l33 sig_type=std_logic lab=shi}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 400 0 0 {name=MPShio l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 400 0 1 {name=l34 sig_type=std_logic lab=vdda}
N 1080 290 1080 370 {lab=shi}
N 1040 400 1040 440 {lab=sel_hi}
C {lab_pin.sym} 1040 440 0 0 {name=l35 sig_type=std_logic lab=sel_hi}
N 1080 430 1080 480 {lab=iout}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 400 0 0 {name=MPShid l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 400 0 1 {name=l36 sig_type=std_logic lab=vdda}
N 1200 290 1200 370 {lab=shi}
N 1160 400 1160 440 {lab=sel_hib}
C {lab_pin.sym} 1160 440 0 0 {name=l37 sig_type=std_logic lab=sel_hib}
N 1200 430 1200 520 {lab=dump}
T {a unit goes to iout while its sel is low} 440 560 0 0 0.3 0.3 {}
N 580 480 1080 480 {lab=iout}
N 1080 480 1340 480 {lab=iout}
N 700 520 1200 520 {lab=dump}
N 1200 520 1340 520 {lab=dump}
