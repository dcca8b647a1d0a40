dac unit mismatch against the reference input
.param mc_mm_switch=1

vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

* ibias sink: bench reference through an nmos cascode mirror
iref vdda nref 20u
xr1 nref nref 0 0 sg13_hv_nmos w=8u l=4u
xr2 nsrc nref 0 0 sg13_hv_nmos w=8u l=4u
vcas ncas 0 1.4
xr3 nsink ncas nsrc 0 sg13_hv_nmos w=16u l=0.5u
vmref ibias nsink 0

* unit lo steered to iout, unit hi to dump
vlo sel_lo 0 0
vlob sel_lob 0 {vdd}
vhi sel_hi 0 {vdd}
vhib sel_hib 0 0
vmout iout iouth 0
rout iouth half 100
vdump dump half 0

xdac vdda 0 iout dump sel_lo sel_lob sel_hi sel_hib ibias dac

.tran 1n 200n
.control
run
meas tran iunit avg i(vmout) from=150n to=200n
meas tran iref avg i(vmref) from=150n to=200n
let unit_error_pct = 100 * (iunit - iref) / iref
echo "unit_error_pct = $&unit_error_pct"
.endc
.end
