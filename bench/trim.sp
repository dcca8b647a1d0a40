GYRON trim search around the committed code, and the trim span
.include first_stage.spice

vcode code 0 {trim_code}
rcode code 0 1k

.tran 0.1n {first+10*period+30n}
.control
save i(vmeter) v(lo1) v(hi1) v(code)
run
wrdata trim_committed.txt i(vmeter) v(lo1) v(hi1)
* plain variables, because vectors stay behind in the plot of their run
let committed = v(code)[0]
let lower = committed - 1
let upper = committed + 1
set committed_code = $&committed
set lower_code = $&lower
set upper_code = $&upper
alterparam trim_code=$lower_code
reset
run
wrdata trim_lower.txt i(vmeter) v(lo1) v(hi1)
alterparam trim_code=$upper_code
reset
run
wrdata trim_upper.txt i(vmeter) v(lo1) v(hi1)
alterparam trim_code=-16
reset
run
wrdata trim_min.txt i(vmeter) v(lo1) v(hi1)
alterparam trim_code=15
reset
run
wrdata trim_max.txt i(vmeter) v(lo1) v(hi1)
echo "committed_code = $committed_code"
.endc
.end
