GYRON 2x mirror gain mismatch, dc
.include ../design/bitcell.spice
.param mc_mm_switch=1

vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

* bias, unused outputs sink from the supply
xbias vdda 0 ib_0 ib_1 ib_2 ib_mirror ib_4 ib_5 ib_6 ib_7 ib_8 ib_9 bias_gen
rspare0 vdda ib_0 100k
rspare1 vdda ib_1 100k
rspare2 vdda ib_2 100k
rspare4 vdda ib_4 100k
rspare5 vdda ib_5 100k
rspare6 vdda ib_6 100k
rspare7 vdda ib_7 100k
rspare8 vdda ib_8 100k
rspare9 vdda ib_9 100k

* s/h output as a current with its wiring, mirror output held at vdda/2
isignal 0 held dc 0
xwire_held held 0 cparasitic C=120f
xmirror vdda 0 held iout cmp_lo cmp_hi ib_mirror mirror2x
vmeter iout half 0
xload_lo cmp_lo half 0 rppd w=1e-6 l=2e-6 m=1 b=0
xload_hi cmp_hi half 0 rppd w=1e-6 l=2e-6 m=1 b=0

.control
dc isignal -10u 10u 20u
let slope = (i(vmeter)[0] - i(vmeter)[1]) / 20u
let gain_error_pct = 100 * (slope / 2 - 1)
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
