* 3-bit demonstrator: input transconductor, two 1.5-bit blocks, a 1-bit block and the correction logic
.include bitcell.spice
.include vi.spice
.include bitblock.spice
.include bitblock1.spice
.include trim_code.spice

.subckt adc3 vdda vssa vddd vin vcm clk rst_n code0 code1 code2
xanalog vdda vssa vddd vin vcm clk clkd lo1_d hi1_d lo2_d hi2_d bit3_d adc3_analog
xlogic clkd rst_n lo1_d lo2_d hi1_d hi2_d bit3_d code0 code1 code2 vddd vssa correct_2
.ends adc3

* every block but the correction logic, up to the level shifters' outputs
.subckt adc3_analog vdda vssa vddd vin vcm clk clkd lo1_d hi1_d lo2_d hi2_d bit3_d
xbias vdda vssa ib_opamp ib_vi ib_sh1 ib_mirror1 ib_dac1 ib_sh2 ib_mirror2 ib_dac2 ib_sh3 ib_spare bias_gen
xclock vdda vssa clk phi1 phi1b phi2 phi2b stb1 stb2 clkgen
xtrim vdda vssa trim0 trim1 trim2 trim3 trim4 trim_tie

xvi vdda vssa vin vcm i1 ib_opamp ib_vi vi

* s/h1 and s/h3 hold in phi1, s/h2 in phi2
xblock1 vdda vssa i1 i2 phi2 phi2b stb1 lo1 hi1 ib_sh1 ib_mirror1 ib_dac1 trim0 trim1 trim2 trim3 trim4 bitblock
xblock2 vdda vssa i2 i3 phi1 phi1b stb2 lo2 hi2 ib_sh2 ib_mirror2 ib_dac2 trim0 trim1 trim2 trim3 trim4 bitblock
xblock3 vdda vssa i3 phi2 phi2b stb1 bit3 ib_sh3 trim0 trim1 trim2 trim3 trim4 bitblock1

* decisions and clock through the same shifter
xshift_lo1 vdda vddd vssa lo1 lo1_d level_down
xshift_hi1 vdda vddd vssa hi1 hi1_d level_down
xshift_lo2 vdda vddd vssa lo2 lo2_d level_down
xshift_hi2 vdda vddd vssa hi2 hi2_d level_down
xshift_bit3 vdda vddd vssa bit3 bit3_d level_down
xshift_clock vdda vddd vssa phi1 clkd level_down
.ends adc3_analog
