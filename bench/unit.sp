GYRON dac unit current from bias_gen and the full scale in volts
.include ../design/vi.spice

vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

xbias vdda 0 ib_opamp ib_vi ib_2 ib_3 ib_dac ib_5 ib_6 ib_7 ib_8 ib_9 bias_gen
rspare2 vdda ib_2 100k
rspare3 vdda ib_3 100k
rspare5 vdda ib_5 100k
rspare6 vdda ib_6 100k
rspare7 vdda ib_7 100k
rspare8 vdda ib_8 100k
rspare9 vdda ib_9 100k

* unit lo to iout, unit hi to dump
vlo sel_lo 0 0
vlob sel_lob 0 {vdd}
vhi sel_hi 0 {vdd}
vhib sel_hib 0 0
vmeter iout held 0
rload held half 100
rdump dump half 100

xdac vdda 0 iout dump sel_lo sel_lob sel_hi sel_hib ib_dac dac

* transconductor into a load at vdda/2, input and common mode through 50 ohm
vinput input_source 0 1.0
rinput input_source vin 50
vcommon common_source 0 1.0
rcommon common_source vcm 50
xvi vdda 0 vin vcm vi_out ib_opamp ib_vi vi
vvi vi_out vi_load 0
rvi vi_load half 100

.tran 1n 200n
.control
save i(vmeter) i(vvi)
run
meas tran unit avg i(vmeter) from=150n to=200n
let unit_ua = unit * 1e6
echo "unit_ua = $&unit_ua"

* input voltages that give plus and minus one unit current
set unit_now = "$&unit"
dc vinput 0.1 1.9 2m
meas dc vin_low when i(vvi)=-$unit_now cross=1
meas dc vin_high when i(vvi)=$unit_now cross=1
let full_scale_v = (vin_high - vin_low) / 2
echo "full_scale_v = $&full_scale_v"
.endc
.end
