GYRON 3-bit demonstrator, ramp and latency marker
.include ../design/adc3.spice
.include ../build/logic/correct_2.spice

.param period=50n first=5.5n
.param span=0.625 vmid=1.0 start=20

* supplies ramp up in 10 ns from zero, so the run is a power-up and needs no
* operating point (the whole circuit has none that ngspice finds at ss_cold)
vdda vdda 0 pwl(0 0 10n {vdd})
vddd vddd 0 pwl(0 0 10n {vddd})

* 20 mhz clock, 1 ns edges, through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 24n {period})
rclock clock_source clk 50

* reset released after eighteen cycles
vreset reset_source 0 pwl(0 0 {first+18*period} 0 {first+18*period+1n} {vddd})
* the reset line with its wiring. With gate loads alone, the run ended in
* timestep too small at rst_n at ss_hot.
rreset reset_source rst_n 1k
creset rst_n 0 1p

* power-up over samples 0 to 19, the slowest bias start-up (ss_cold) takes
* about 1.1 us, then the ramp over 41 samples, three low samples and the marker
vinput input_source 0 pwl(0 {vmid-span} {first+start*period} {vmid-span} {first+(start+40)*period} {vmid+span}
+ {first+(start+40)*period+10n} {vmid-span} {first+(start+43)*period+5n} {vmid-span}
+ {first+(start+43)*period+6n} {vmid+span})
rinput input_source vin 50
vcommon common_source 0 pwl(0 0 10n {vmid})
rcommon common_source vcm 50

xadc vdda 0 vddd vin vcm clk rst_n code0 code1 code2 adc3

* logic load
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f

* codes only need decisions good to about 1 uA, so the looser tolerances
* keep the run within its cpu budget. A step limit of 0.5 ns or more ends
* in timestep too small at a clock edge.
.option reltol=1e-3 trtol=20
.tran 0.25n {first+(start+49)*period+45n} uic
.control
save v(code0) v(code1) v(code2)
run
wrdata adc_codes.txt v(code0) v(code1) v(code2)
.endc
.end
