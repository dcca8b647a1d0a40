GYRON converter power-up from a 10 ns supply ramp
.include ../design/vi.spice

* supply and the held levels ramp together from zero
vdda vdda 0 dc {vdd} pwl(0 0 10n {vdd})
vhigh high 0 dc {vdd} pwl(0 0 10n {vdd})
vhalf half 0 dc {vdd/2} pwl(0 0 10n {vdd/2})

* bias as in the converter, the outputs of s/h and block 2 on diode loads
xbias vdda 0 ib_opamp ib_vi ib_sh1 ib_mirror ib_dac ib_sh2 ib_mirror2 ib_dac2 ib_sh3 ib_spare bias_gen
xload_sh1 ib_sh1 ib_sh1 vdda vdda sg13_hv_pmos w=60u l=2u ng=6 m=1
xload_sh2 ib_sh2 ib_sh2 vdda vdda sg13_hv_pmos w=60u l=2u ng=6 m=1
xload_sh3 ib_sh3 ib_sh3 vdda vdda sg13_hv_pmos w=60u l=2u ng=6 m=1
xload_mirror2 ib_mirror2 ib_mirror2 vdda vdda sg13_hv_pmos w=8u l=2u ng=1 m=1
xload_dac2 ib_dac2 ib_dac2 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
xload_spare ib_spare ib_spare vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1

* transconductor at zero input into the voltage of the s/h1 input
vinput input_source 0 dc 1.0 pwl(0 0 10n 1.0)
rinput input_source vin 50
vcommon common_source 0 dc 1.0 pwl(0 0 10n 1.0)
rcommon common_source vcm 50
xvi vdda 0 vin vcm vi_out ib_opamp ib_vi vi
vvi vi_out half 0

* s/h1 output as a held current of zero with its wiring
isignal 0 held dc 0
xwire_held held 0 cparasitic C=120f
xmirror vdda 0 held mirror_out cmp_lo cmp_hi ib_mirror mirror2x
vmirror mirror_out half 0

* threshold currents into the comparators, strobe low
vlo_meter cmp_lo lo_in 0
vhi_meter cmp_hi hi_in 0
xcomp_lo vdda 0 lo_in 0 lo lob comparator
xcomp_hi vdda 0 hi_in 0 hi hib comparator

* unit lo to the s/h2 input, unit hi to the dump at ground
xdac vdda 0 dac_out dump 0 high high 0 ib_dac dac
vunit_lo dac_out half 0
vunit_hi dump 0 0

* the settled values come from the operating point of the same circuit,
* then the power-up runs from every node at zero. The offset sources of
* mirror2x have no port, so their cascodes give the channel current.
.control
op
wrdata powerup_op.txt v(vdda) i(vvi) i(vunit_lo) i(vunit_hi) i(vmirror) i(vlo_meter) i(vhi_meter)
+ @n.xmirror.xmpcin.nsg13_hv_pmos[ids] @n.xmirror.xmpciout.nsg13_hv_pmos[ids]
save i(vvi) i(vunit_lo) i(vunit_hi) i(vmirror) i(vlo_meter) i(vhi_meter)
+ @n.xmirror.xmpcin.nsg13_hv_pmos[ids] @n.xmirror.xmpciout.nsg13_hv_pmos[ids] v(vdda)
tran 2n 8u 0 10n uic
wrdata powerup.txt v(vdda) i(vvi) i(vunit_lo) i(vunit_hi) i(vmirror) i(vlo_meter) i(vhi_meter)
+ @n.xmirror.xmpcin.nsg13_hv_pmos[ids] @n.xmirror.xmpciout.nsg13_hv_pmos[ids]
.endc
.end
