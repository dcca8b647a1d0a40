GYRON trim code against its neighbours, or the trim span
.include first_stage.spice
.include gain_levels.spice

* trim_span=1 (make trim-sweep) runs codes -16, +4 and +15 in place of the
* neighbours, to hold the span against the square-root law
.param trim_span=0
.csparam committed={trim_code}
.csparam span={trim_span}

.tran 0.1n {first+10*period+30n}
.control
save i(vmeter) v(lo1) v(hi1)

* the operating point is a 6 us power-up from a 10 ns supply ramp with the
* clock held low, so it does not depend on the solver's path, which moved
* with every circuit change and once found no point at all
optran 0 0 0 1n 6u 10n

* codes as plain variables, because vectors stay behind in the plot of their run
let lower = committed - 1
let upper = committed + 1
set code_a = "$&committed"
set code_b = "$&lower"
set code_c = "$&upper"
set name_a = committed
set name_b = lower
set name_c = upper
if span > 0
  set code_b = -16
  set code_c = 15
  set name_b = min
  set name_c = max
end

alterparam trim_code=$code_a
reset
run
wrdata trim_{$name_a}.txt i(vmeter) v(lo1) v(hi1)

alterparam trim_code=$code_b
reset
run
wrdata trim_{$name_b}.txt i(vmeter) v(lo1) v(hi1)

alterparam trim_code=$code_c
reset
run
wrdata trim_{$name_c}.txt i(vmeter) v(lo1) v(hi1)

if span > 0
  alterparam trim_code=4
  reset
  run
  wrdata trim_four.txt i(vmeter) v(lo1) v(hi1)
end
echo "codes: $name_a $code_a, $name_b $code_b, $name_c $code_c"
.endc
.end
