GYRON input transconductor recovery from an input overload into S/H1
.include ../design/vi.spice
.include ../design/sh.spice
.include ../design/trim_code.spice

* input levels in V and the first s/h1 hold edge. S/H1 holds on the fall of
* phi2, which starts 56.2 to 56.3 ns into the run at 3.0 V and 56.1 ns at
* 3.3 V (clkgen, schematic), so the input steps 1 ns after the hold edges at
* hold+period and hold+4*period. The post script checks the timing again.
.param period=50n hold={vdd < 3.15 ? 56.2n : 56.0n}
.param quiet=0.95 overload=0.95

vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

* 20 mhz clock, 1 ns edges, through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 24n {period})
rclock clock_source clk 50
xclock vdda 0 clk phi1 phi1b phi2 phi2b stb1 stb2 clkgen

xbias vdda 0 ib_opamp ib_vi ib_sh1 ib_3 ib_4 ib_5 ib_6 ib_7 ib_8 ib_9 bias_gen
rspare3 vdda ib_3 100k
rspare4 vdda ib_4 100k
rspare5 vdda ib_5 100k
rspare6 vdda ib_6 100k
rspare7 vdda ib_7 100k
rspare8 vdda ib_8 100k
rspare9 vdda ib_9 100k

xtrim vdda 0 trim0 trim1 trim2 trim3 trim4 trim_tie

* quiet level, three samples of overload, quiet level again; each step
* takes 1 ns
vinput input_source 0 pwl(0 {quiet}
+ {hold+period+1n} {quiet} {hold+period+2n} {overload}
+ {hold+4*period+1n} {overload} {hold+4*period+2n} {quiet})
rinput input_source vin 50
vcommon common_source 0 1.0
rcommon common_source vcm 50

xvi vdda 0 vin vcm iout ib_opamp ib_vi vi
xwire iout 0 cparasitic C=50f
vmeter iout sh_in 0

* s/h1 tracks in phi2 as in the whole circuit, its output into vdda/2
xsh vdda 0 sh_in held phi2 phi2b ib_sh1 trim0 trim1 trim2 trim3 trim4 sh
vheld held half 0

* the reference run keeps the quiet level throughout and starts from the
* same operating point
.tran 0.05n {hold+8*period}
.control
save i(vmeter) v(phi2) v(input_source)
run
wrdata vi_overload_quiet.txt i(vmeter) v(phi2) v(input_source)
alterparam overload=0
reset
run
wrdata vi_overload_low.txt i(vmeter) v(phi2) v(input_source)
alterparam overload=2
reset
run
wrdata vi_overload_high.txt i(vmeter) v(phi2) v(input_source)
.endc
.end
