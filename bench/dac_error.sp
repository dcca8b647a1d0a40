dac unit error against the reference input, both units
vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

* ibias sink: bench reference through an nmos cascode mirror
iref vdda nref 20u
xr1 nref nref 0 0 sg13_hv_nmos w=8u l=4u
xr2 nsrc nref 0 0 sg13_hv_nmos w=8u l=4u
vcas ncas 0 1.4
xr3 nsink ncas nsrc 0 sg13_hv_nmos w=16u l=0.5u
vmref ibias nsink 0

* unit lo to iout, unit hi to dump, both held at vdda/2
vlo sel_lo 0 0
vlob sel_lob 0 {vdd}
vhi sel_hi 0 {vdd}
vhib sel_hib 0 0
vmlo iout lo_held 0
rlo lo_held half 100
vmhi dump hi_held 0
rhi hi_held half 100

xdac vdda 0 iout dump sel_lo sel_lob sel_hi sel_hib ibias dac

.tran 1n 200n
.control
save i(vmlo) i(vmhi) i(vmref)
run
meas tran ilo avg i(vmlo) from=150n to=200n
meas tran ihi avg i(vmhi) from=150n to=200n
meas tran iref avg i(vmref) from=150n to=200n
let lo_error_pct = 100 * (ilo - iref) / iref
let hi_error_pct = 100 * (ihi - iref) / iref
let errors = vector(2)
let errors[0] = abs(lo_error_pct)
let errors[1] = abs(hi_error_pct)
let worst_error_pct = vecmax(errors)
echo "lo_error_pct = $&lo_error_pct"
echo "hi_error_pct = $&hi_error_pct"
echo "worst_error_pct = $&worst_error_pct"
.endc
.end
