GYRON first stage after an overrange and near the thresholds
.include first_stage.spice

* s/h1 input levels in uA. A full-scale step of each sign is followed by a
* level inside the middle segment next to a threshold and by its repeat, and
* twice full scale of each sign by a level outside it and its repeat.
.param probe_lo=-5 probe_hi=5

* each level is set at the start of s/h1 tracking. The ammeter sits on the
* ground side, because in series between the source and x it left the
* operating point without a solution. Samples 13 to 18 run only when a
* first level fell on the wrong side of its threshold.
iinput feed x pwl(0 0
+ {first+27n} 0 {first+28n} 20u
+ {first+period+27n} 20u {first+period+28n} {probe_lo*1u}
+ {first+3*period+27n} {probe_lo*1u} {first+3*period+28n} -20u
+ {first+4*period+27n} -20u {first+4*period+28n} {probe_hi*1u}
+ {first+6*period+27n} {probe_hi*1u} {first+6*period+28n} 40u
+ {first+7*period+27n} 40u {first+7*period+28n} {probe_lo*1u}
+ {first+9*period+27n} {probe_lo*1u} {first+9*period+28n} -40u
+ {first+10*period+27n} -40u {first+10*period+28n} {probe_hi*1u}
+ {first+12*period+27n} {probe_hi*1u} {first+12*period+28n} 20u
+ {first+13*period+27n} 20u {first+13*period+28n} {(probe_lo+0.2)*1u}
+ {first+15*period+27n} {(probe_lo+0.2)*1u} {first+15*period+28n} -20u
+ {first+16*period+27n} -20u {first+16*period+28n} {(probe_hi-0.2)*1u})
vinput 0 feed 0

* 0.2 uA side steps in samples 8 and 9 (lower) and 11 and 12 (upper), set
* during the run
vwindow_lo window_lo 0 pwl(0 0 {first+7*period+27n} 0 {first+7*period+28n} 1
+ {first+9*period+27n} 1 {first+9*period+28n} 0)
vwindow_hi window_hi 0 pwl(0 0 {first+10*period+27n} 0 {first+10*period+28n} 1
+ {first+12*period+27n} 1 {first+12*period+28n} 0)
vside_lo side_lo 0 0
vside_hi side_hi 0 0
bside feed x i={1u * (v(window_lo) * v(side_lo) + v(window_hi) * v(side_hi))}

.control
save i(vmeter) v(lo1) v(hi1) i(vinput) v(half) v(vdda)
save v(xblock1.xcell.xcomp_lo.dp) v(xblock1.xcell.xcomp_hi.dp)

* dc points of the thresholds. With the clock input at 0 V s/h1 tracks and
* the strobe stays low, and the first inverter of each comparator switches
* within a few nA. A coarse sweep finds the step and a fine one the point.
* The first point of a fine sweep is a fresh operating point, which at
* ss_hot sat on the wrong side of the switch, so it is not used.
dc iinput -8u 8u 0.25u
let supply_half = v(vdda)[0] / 2
set supply_half = "$&supply_half"
let count = mean(v(xblock1.xcell.xcomp_lo.dp) lt $supply_half) * length(v(vdda))
let from = -8u + 0.25u * (count - 0.5) - 0.21u
set from_lo = "$&from"
let to = from + 0.41u
set to_lo = "$&to"
let count = mean(v(xblock1.xcell.xcomp_hi.dp) lt $supply_half) * length(v(vdda))
let from = -8u + 0.25u * (count - 0.5) - 0.21u
set from_hi = "$&from"
let to = from + 0.41u
set to_hi = "$&to"

dc iinput $from_lo $to_lo 10n
wrdata dc_lo.txt v(xblock1.xcell.xcomp_lo.dp)
let last = length(v(vdda)) - 1
let later = v(xblock1.xcell.xcomp_lo.dp)[1, last]
let count = mean(later lt $supply_half) * length(later)
let probe = ($from_lo + 10n + 10n * (count - 0.5)) * 1e6
set probe_lo = "$&probe"

dc iinput $from_hi $to_hi 10n
wrdata dc_hi.txt v(xblock1.xcell.xcomp_hi.dp)
let last = length(v(vdda)) - 1
let later = v(xblock1.xcell.xcomp_hi.dp)[1, last]
let count = mean(later lt $supply_half) * length(later)
let probe = ($from_hi + 10n + 10n * (count - 0.5)) * 1e6 - 0.14
set probe_hi = "$&probe"

* the clocked thresholds lay from 0.19 uA below to 0.05 uA above the dc
* points at the four corners. The first levels sit at the lower dc point and
* 0.14 uA below the upper one, so they fall inside the middle segment and
* less than 0.2 uA from their thresholds.
alterparam probe_lo = $probe_lo
alterparam probe_hi = $probe_hi
reset

* the repeats of samples 3 and 6 place the levels after the overranges and
* decide whether samples 13 to 18 are needed
stop when time = 355n
stop when time = 630n
stop when time = 780n
tran 0.25n 930n
let index = mean(time le 178.5n) * length(time) - 1
let step_lo = (v(lo1)[index] gt v(half)[index]) + (v(hi1)[index] gt v(half)[index])
let index = mean(time le 328.5n) * length(time) - 1
let step_hi = (v(lo1)[index] gt v(half)[index]) + (v(hi1)[index] gt v(half)[index])
if step_lo = 1
  alter vside_lo dc = -0.2
end
if step_hi = 1
  alter vside_hi dc = 0.2
end
resume
if step_lo ne 1
  resume
else
  if step_hi ne 1
    resume
  end
end
if step_hi ne 1
  resume
end
wrdata recovery.txt i(vmeter) v(lo1) v(hi1) i(vinput)
.endc
.end
