GYRON supply current of one bit block in operation
.include first_stage.spice

vstart start 0 {first}
vstop stop 0 {first+10*period}

.tran 0.1n {first+10*period+30n}
.control
save i(vblock) i(vshift) i(vbias) v(start) v(stop)

* the operating point is a 6 us power-up from a 10 ns supply ramp with the
* clock held low, so it does not depend on the solver's path, which moved
* with every circuit change and once found no point at all
optran 0 0 0 1n 6u 10n
run
let from = v(start)[0]
let to = v(stop)[0]
meas tran block avg i(vblock) from=$&from to=$&to
meas tran shifters avg i(vshift) from=$&from to=$&to
meas tran bias avg i(vbias) from=$&from to=$&to
* three of the ten bias_gen outputs serve the block
let idd = -(block + shifters + 0.3 * bias) * 1e3
echo "idd_ma = $&idd"
.endc
.end
