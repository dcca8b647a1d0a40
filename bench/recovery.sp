GYRON first stage after an overrange and near the thresholds
.include first_stage.spice

* s/h1 input levels (uA) on the two thresholds at this corner, from the
* threshold sinks of mirror2x in dc and 0.2 uA of s/h1 offset
.param edge_lo={vdd > 3.45 ? -5.3 : (vdd < 3.15 ? -3.85 : -4.45)}
.param edge_hi={vdd > 3.45 ? 6.35 : (vdd < 3.15 ? 4.6 : 5.3)}
.param near=0.15

* samples 3 to 14: twice full scale of each sign, then full-scale steps,
* each followed by a level next to a threshold and its repeat. Each level
* is set at the start of s/h1 tracking.
iinput 0 x pwl(0 0
+ {first+2*period+27n} 0 {first+2*period+28n} 40u
+ {first+3*period+27n} 40u {first+3*period+28n} {(edge_lo-near)*1u}
+ {first+5*period+27n} {(edge_lo-near)*1u} {first+5*period+28n} -40u
+ {first+6*period+27n} -40u {first+6*period+28n} {(edge_hi+near)*1u}
+ {first+8*period+27n} {(edge_hi+near)*1u} {first+8*period+28n} 20u
+ {first+9*period+27n} 20u {first+9*period+28n} {(edge_lo+near)*1u}
+ {first+11*period+27n} {(edge_lo+near)*1u} {first+11*period+28n} -20u
+ {first+12*period+27n} -20u {first+12*period+28n} {(edge_hi-near)*1u})

.tran 0.1n {first+14*period+30n}
.control
save i(vmeter) v(lo1) v(hi1)
run
wrdata recovery.txt i(vmeter) v(lo1) v(hi1)
.endc
.end
