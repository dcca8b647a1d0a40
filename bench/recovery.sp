GYRON first stage after an overrange and near the thresholds
.include first_stage.spice

* s/h1 input levels in uA. The search runs hold trial_lo in samples 3 and 4
* and trial_hi in samples 5 and 6. The sequence runs twice full scale of each
* sign and full-scale steps, each followed by a level next to a threshold
* that the search located and by its repeat.
.param search=1 trial_lo=-5 trial_hi=5 edge_lo=-5 edge_hi=5 near=0.1
.param level3={search ? trial_lo : 40}
.param level4={search ? trial_lo : edge_lo - near}
.param level5={search ? trial_hi : edge_lo - near}
.param level6={search ? trial_hi : -40}
.param level7={edge_hi + near}
.param level9=20
.param level10={edge_lo + near}
.param level12=-20
.param level13={edge_hi - near}

* each level is set at the start of s/h1 tracking. The ammeter sits on the
* ground side, because in series between the source and x it left the
* operating point without a solution.
iinput feed x pwl(0 0
+ {first+2*period+27n} 0 {first+2*period+28n} {level3*1u}
+ {first+3*period+27n} {level3*1u} {first+3*period+28n} {level4*1u}
+ {first+4*period+27n} {level4*1u} {first+4*period+28n} {level5*1u}
+ {first+5*period+27n} {level5*1u} {first+5*period+28n} {level6*1u}
+ {first+6*period+27n} {level6*1u} {first+6*period+28n} {level7*1u}
+ {first+8*period+27n} {level7*1u} {first+8*period+28n} {level9*1u}
+ {first+9*period+27n} {level9*1u} {first+9*period+28n} {level10*1u}
+ {first+11*period+27n} {level10*1u} {first+11*period+28n} {level12*1u}
+ {first+12*period+27n} {level12*1u} {first+12*period+28n} {level13*1u})
vinput 0 feed 0

.control
save i(vmeter) v(lo1) v(hi1) i(vinput) v(half)

* bisection on both thresholds at once. The middle segment decides 1, so a
* trial that reads 1 lies inside the thresholds. Six halvings of 6 uA leave
* each threshold within 0.047 uA of the middle of its bracket.
set low_lo = -8
set high_lo = -2
set low_hi = 2
set high_hi = 8
set run = 1
repeat 6
  let middle = ($low_lo + $high_lo) / 2
  set middle_lo = "$&middle"
  let middle = ($low_hi + $high_hi) / 2
  set middle_hi = "$&middle"
  alterparam trial_lo = $middle_lo
  alterparam trial_hi = $middle_hi
  reset
  tran 0.1n 335.5n
  wrdata search_{$run}.txt i(vmeter) v(lo1) v(hi1) i(vinput)

  * decisions of samples 4 and 6, 23 ns into phi1 as the post reads them
  meas tran search_lo1 find v(lo1) at=228.5n
  meas tran search_hi1 find v(hi1) at=228.5n
  meas tran search_half find v(half) at=228.5n
  let decision = (search_lo1 gt search_half) + (search_hi1 gt search_half)
  if decision = 1
    set high_lo = "$middle_lo"
  else
    set low_lo = "$middle_lo"
  end

  meas tran search_lo1 find v(lo1) at=328.5n
  meas tran search_hi1 find v(hi1) at=328.5n
  meas tran search_half find v(half) at=328.5n
  let decision = (search_lo1 gt search_half) + (search_hi1 gt search_half)
  if decision = 1
    set low_hi = "$middle_hi"
  else
    set high_hi = "$middle_hi"
  end

  let next = $run + 1
  set run = "$&next"
  destroy all
end

* sequence around the middle of each final bracket
let middle = ($low_lo + $high_lo) / 2
set edge_lo = "$&middle"
let middle = ($low_hi + $high_hi) / 2
set edge_hi = "$&middle"
alterparam search = 0
alterparam edge_lo = $edge_lo
alterparam edge_hi = $edge_hi
reset
tran 0.1n 735.5n
wrdata recovery.txt i(vmeter) v(lo1) v(hi1) i(vinput)
.endc
.end
