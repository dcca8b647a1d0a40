GYRON dac unit current from bias_gen
vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

xbias vdda 0 ib_0 ib_1 ib_2 ib_3 ib_dac ib_5 ib_6 ib_7 ib_8 ib_9 bias_gen
rspare0 vdda ib_0 100k
rspare1 vdda ib_1 100k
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

.tran 1n 200n
.control
save i(vmeter)
run
meas tran unit avg i(vmeter) from=150n to=200n
let unit_ua = unit * 1e6
echo "unit_ua = $&unit_ua"
.endc
.end
