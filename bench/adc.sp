GYRON 3-bit demonstrator, ramp and latency marker
.include ../design/adc3.spice
.include ../build/logic/correct_2.spice
.include ../build/logic/correct_2_pins.spice

.param period=50n first=5.5n
.param span=0.625 vmid=1.0 start=40
.param transistor_logic=0 logic_cells={transistor_logic}
.csparam start={start}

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

* power-up over the first start samples, then the ramp over 41 samples,
* three low samples and the marker
vinput input_source 0 pwl(0 {vmid-span} {first+start*period} {vmid-span} {first+(start+40)*period} {vmid+span}
+ {first+(start+40)*period+10n} {vmid-span} {first+(start+43)*period+5n} {vmid-span}
+ {first+(start+43)*period+6n} {vmid+span})
rinput input_source vin 50
vcommon common_source 0 pwl(0 0 10n {vmid})
rcommon common_source vcm 50

* gate-level logic in icarus: the synthesised netlist with the kit's cell
* models, behind bridges at the level shifters' outputs, which keep the
* cells' input pins as load. make sim-transistor-logic runs the logic cells
* in transistors.
.if (logic_cells == 1)
xadc vdda 0 vddd vin vcm clk rst_n code0 code1 code2 adc3
.else
xanalog vdda 0 vddd vin vcm clk clkd lo1_d hi1_d lo2_d hi2_d bit3_d adc3_analog
xpins clkd rst_n lo1_d lo2_d hi1_d hi2_d bit3_d 0 correct_2_pins
ainputs [clkd rst_n lo1_d lo2_d hi1_d hi2_d bit3_d] [clk_l rst_l lo1_l lo2_l hi1_l hi2_l bit3_l] to_logic
alogic [clk_l rst_l lo1_l lo2_l hi1_l hi2_l bit3_l] [code0_l code1_l code2_l] correct_logic
aoutputs [code0_l code1_l code2_l] [code0 code1 code2] from_logic
.endif

* thresholds at the switching point, delays of a cell in place of the
* bridges' 1 ns default
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
.model correct_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/correct_2.vvp"]
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.1n t_fall=0.1n

* logic load
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f

* codes only need decisions good to about 1 ua. A step limit of 0.5 ns or
* more ends in timestep too small at a clock edge.
.option reltol=1e-3
.tran 0.25n {first+(start+49)*period+45n} uic
.control
* xspice devices would lower trtol to 1 for the whole circuit, so it is set
* back to the default of 7
set xtrtol=7
save v(code0) v(code1) v(code2)
run
wrdata adc_codes.txt v(code0) v(code1) v(code2)
echo "$&start" > adc_start.txt
.endc
.end
