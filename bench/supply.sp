GYRON supply current of one bit block in operation
.include first_stage.spice

.tran 0.1n {first+10*period+30n}
.meas tran block avg i(vblock) from={first} to={first+10*period}
.meas tran shifters avg i(vshift) from={first} to={first+10*period}
.meas tran bias avg i(vbias) from={first} to={first+10*period}
.control
save i(vblock) i(vshift) i(vbias)
run
* three of the ten bias_gen outputs serve the block
let total = -(block + shifters + 0.3 * bias)
let idd = total * 1e3
echo "idd_ma = $&idd"
.endc
.end
