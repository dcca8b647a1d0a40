GYRON first-stage gain, committed trim and untrimmed
.include first_stage.spice
.include gain_levels.spice

.tran 0.1n {first+10*period+30n}
.control
save i(vmeter) v(lo1) v(hi1)

* the operating point is a 6 us power-up from a 10 ns supply ramp with the
* clock held low, so it does not depend on the solver's path, which moved
* with every circuit change and once found no point at all
optran 0 0 0 1n 6u 10n
run
wrdata gain_committed.txt i(vmeter) v(lo1) v(hi1)
alterparam trim_code=0
reset
run
wrdata gain_untrimmed.txt i(vmeter) v(lo1) v(hi1)
.endc
.end
