GYRON bias_gen start-up on three supply ramps

* supply ramps of 10 ns, 1 us and 100 us from zero
vsupply1 vdda1 0 pwl(0 0 10n {vdd})
vsupply2 vdda2 0 pwl(0 0 1u {vdd})
vsupply3 vdda3 0 pwl(0 0 100u {vdd})

xbias1 vdda1 0 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 bias_gen
xbias2 vdda2 0 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bias_gen
xbias3 vdda3 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 bias_gen

* pmos diode loads, the watched output through an ammeter
vsense1 la0 a0 0
vsense2 lb0 b0 0
vsense3 lc0 c0 0
xla0 la0 la0 vdda1 vdda1 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlb0 lb0 lb0 vdda2 vdda2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlc0 lc0 lc0 vdda3 vdda3 sg13_hv_pmos w=10u l=2u ng=1 m=1
xla1 a1 a1 vdda1 vdda1 sg13_hv_pmos w=10u l=2u ng=1 m=1
xla2 a2 a2 vdda1 vdda1 sg13_hv_pmos w=10u l=2u ng=1 m=1
xla3 a3 a3 vdda1 vdda1 sg13_hv_pmos w=10u l=2u ng=1 m=1
xla4 a4 a4 vdda1 vdda1 sg13_hv_pmos w=10u l=2u ng=1 m=1
xla5 a5 a5 vdda1 vdda1 sg13_hv_pmos w=10u l=2u ng=1 m=1
xla6 a6 a6 vdda1 vdda1 sg13_hv_pmos w=10u l=2u ng=1 m=1
xla7 a7 a7 vdda1 vdda1 sg13_hv_pmos w=10u l=2u ng=1 m=1
xla8 a8 a8 vdda1 vdda1 sg13_hv_pmos w=10u l=2u ng=1 m=1
xla9 a9 a9 vdda1 vdda1 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlb1 b1 b1 vdda2 vdda2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlb2 b2 b2 vdda2 vdda2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlb3 b3 b3 vdda2 vdda2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlb4 b4 b4 vdda2 vdda2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlb5 b5 b5 vdda2 vdda2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlb6 b6 b6 vdda2 vdda2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlb7 b7 b7 vdda2 vdda2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlb8 b8 b8 vdda2 vdda2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlb9 b9 b9 vdda2 vdda2 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlc1 c1 c1 vdda3 vdda3 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlc2 c2 c2 vdda3 vdda3 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlc3 c3 c3 vdda3 vdda3 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlc4 c4 c4 vdda3 vdda3 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlc5 c5 c5 vdda3 vdda3 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlc6 c6 c6 vdda3 vdda3 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlc7 c7 c7 vdda3 vdda3 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlc8 c8 c8 vdda3 vdda3 sg13_hv_pmos w=10u l=2u ng=1 m=1
xlc9 c9 c9 vdda3 vdda3 sg13_hv_pmos w=10u l=2u ng=1 m=1

* the step limit keeps the fast ramps resolved over the long run
.tran 2n 110u 0 10n
.control
save v(vdda1) v(vdda2) v(vdda3) i(vsense1) i(vsense2) i(vsense3)
run
wrdata bias_start.txt v(vdda1) i(vsense1) v(vdda2) i(vsense2) v(vdda3) i(vsense3)
.endc
.end
