GYRON sample-and-hold linearity, held samples of a 1 MHz sine
.include ../design/bitcell.spice
.include ../design/sh.spice

.param period=50n

vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

* bias, unused outputs sink from the supply
xbias vdda 0 ib_0 ib_1 ib_sh ib_mirror ib_dac ib_5 ib_6 ib_7 ib_8 ib_9 bias_gen
rspare0 vdda ib_0 100k
rspare1 vdda ib_1 100k
rspare5 vdda ib_5 100k
rspare6 vdda ib_6 100k
rspare7 vdda ib_7 100k
rspare8 vdda ib_8 100k
rspare9 vdda ib_9 100k

* 20 mhz clock, 1 ns edges, through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 24n {period})
rclock clock_source clk 50
xclock vdda 0 clk phi1 phi1b phi2 phi2b stb1 stb2 clkgen

* trim code 0
vtrim trim_low 0 0
rtrim0 trim_low trim0 10k
rtrim1 trim_low trim1 10k
rtrim2 trim_low trim2 10k
rtrim3 trim_low trim3 10k
rtrim4 trim_low trim4 10k

* 1 mhz at -1 dbfs with 10 Mohm and 100 fF of source impedance
isignal 0 x sin(0 17.8u 1meg 0)
rsource x half 10meg
csource x 0 100f

* s/h1 holds in phi1, bit cell 1 as its load
xsh vdda 0 x held phi2 phi2b ib_sh trim0 trim1 trim2 trim3 trim4 sh
vmeter held cell_in 0
xcell vdda 0 cell_in residue stb1 lo hi ib_mirror ib_dac bitcell
xwire_held held 0 cparasitic C=20f

* residue into a stand-in for the s/h2 input near vdda/2
xload_n residue residue 0 0 sg13_hv_nmos w=5u l=5u ng=1 m=1
xload_p residue residue vdda vdda sg13_hv_pmos w=20u l=5u ng=1 m=1
xwire_residue residue 0 cparasitic C=50f

* four periods of start-up, then 40 samples over two sine periods. The held
* output is flat where it is read, so a 0.5 ns step limit is enough there.
.tran 0.5n 2.22u 0.15u
.control
save i(vmeter) v(phi1)
run
wrdata sh_lin.txt i(vmeter) v(phi1)
.endc
.end
