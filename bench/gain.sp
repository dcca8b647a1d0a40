GYRON first-stage gain, committed trim and untrimmed
.include first_stage.spice
.include gain_levels.spice

.tran 0.1n {first+10*period+30n}
.control
save i(vmeter) v(lo1) v(hi1)
run
wrdata gain_committed.txt i(vmeter) v(lo1) v(hi1)
alterparam trim_code=0
reset
run
wrdata gain_untrimmed.txt i(vmeter) v(lo1) v(hi1)
.endc
.end
