* first bit block clocked in its pipeline, bias_gen and clkgen as in adc3,
* s/h2 and bit cell 2 as the load. The including bench drives x.
.include ../design/bitcell.spice
.include ../design/bitblock.spice
.include ../design/trim_code.spice

.param period=50n first=5.5n

* supplies, the block under test on its own
vdda vdda 0 {vdd}
vblock vdda_block 0 {vdd}
vddd vddd 0 {vddd}
vbias vdda_bias 0 {vdd}
vshift vddd_block 0 {vddd}
vhalf half 0 {vdd/2}

* 20 mhz clock, 1 ns edges, through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 24n {period})
rclock clock_source clk 50
xclock vdda 0 clk phi1 phi1b phi2 phi2b stb1 stb2 clkgen

xbias vdda_bias 0 ib_0 ib_1 ib_sh1 ib_mirror1 ib_dac1 ib_sh2 ib_mirror2 ib_dac2 ib_8 ib_9 bias_gen
* bias inputs of the block through ammeters
vsense_sh1 ib_sh1_block ib_sh1 0
vsense_mirror1 ib_mirror1_block ib_mirror1 0
vsense_dac1 ib_dac1_block ib_dac1 0
* unused outputs sink from the supply
rspare0 vdda ib_0 100k
rspare1 vdda ib_1 100k
rspare8 vdda ib_8 100k
rspare9 vdda ib_9 100k

xtrim vdda 0 trim0 trim1 trim2 trim3 trim4 trim_tie

* input current with 10 Mohm and 100 fF of source impedance
rsource x half 10meg
csource x 0 100f

xblock1 vdda_block 0 x residue phi2 phi2b stb1 lo1 hi1 ib_sh1_block ib_mirror1_block ib_dac1_block trim0 trim1 trim2 trim3 trim4 bitblock
xshift_lo1 vdda_block vddd_block 0 lo1 lo1_d level_down
xshift_hi1 vdda_block vddd_block 0 hi1 hi1_d level_down
clo1 lo1_d 0 5f
chi1 hi1_d 0 5f

* every latch starts decided, because a metastable operating point opens
* both switches of a dac unit, and the first decision then kicks the dac
* reference, which needs over 400 ns to recover at ss_hot
.ic v(xblock1.xcell.xcomp_lo.qb)=0 v(xblock1.xcell.xcomp_hi.q)=0
.ic v(xblock2.xcell.xcomp_lo.qb)=0 v(xblock2.xcell.xcomp_hi.q)=0

* residue into s/h2
vmeter residue residue_sh2 0
xblock2 vdda 0 residue_sh2 residue2 phi1 phi1b stb2 lo2 hi2 ib_sh2 ib_mirror2 ib_dac2 trim0 trim1 trim2 trim3 trim4 bitblock
* s/h3 input: 500 ohm to vdda/2
xload residue2 half 0 rppd w=1e-6 l=2e-6 b=0 m=1
