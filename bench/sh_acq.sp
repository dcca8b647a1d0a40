GYRON sample-and-hold acquisition after an overload
.include ../design/bitcell.spice
.include ../design/sh.spice

* overload time into track by supply (3.0 V is ss_cold and ss_hot, 3.3 V tt, 3.6 V ff_cold),
* the time in which bit cell 1 switched its dac in this bench, rounded up: 2.0 ns at tt,
* 2.3 ns at ss_cold, 2.5 ns at ss_hot (schematic, 2026-12-22). The post script measures the
* switch again in every run and fails if the overload ends first.
.param t_dac = {vdd < 3.15 ? 2.6n : (vdd < 3.45 ? 2.1n : 2.0n)}
.param t_step = {409n + t_dac}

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

* 20 mhz clock with 1 ns edges through 50 ohm. It stops low from 181 to 380 ns,
* a 200 ns track phase that gives the final value of the -1 fs input.
vclock clock_source 0 pwl(0 0 5n 0 6n {vdd} 30n {vdd} 31n 0 55n 0 56n {vdd} 80n {vdd} 81n 0
+ 105n 0 106n {vdd} 130n {vdd} 131n 0 155n 0 156n {vdd} 180n {vdd} 181n 0
+ 380n 0 381n {vdd} 405n {vdd} 406n 0 430n 0 431n {vdd})
rclock clock_source clk 50
xclock vdda 0 clk phi1 phi1b phi2 phi2b stb1 stb2 clkgen

* trim code 0
vtrim trim_low 0 0
rtrim0 trim_low trim0 10k
rtrim1 trim_low trim1 10k
rtrim2 trim_low trim2 10k
rtrim3 trim_low trim3 10k
rtrim4 trim_low trim4 10k

* +1 fs while starting, -1 fs through the long track phase, +3 fs from the hold
* edge at 380 ns until t_dac after the next track edge, then -1 fs again
isignal 0 x pwl(0 20u 180n 20u 181n -20u 380n -20u 381n 60u {t_step} 60u {t_step + 1n} -20u)
rsource x half 10meg
csource x 0 100f

* end of the overload, for the post script only
vmark mark 0 pwl(0 0 {t_step} 0 {t_step + 1n} 1)
rmark mark 0 1meg

* s/h1 holds in phi1, bit cell 1 as its load
xsh vdda 0 x held phi2 phi2b ib_sh trim0 trim1 trim2 trim3 trim4 sh
vmeter held cell_in 0
xcell vdda 0 cell_in residue stb1 lo hi ib_mirror ib_dac bitcell
xwire_held held 0 cparasitic C=20f

* residue into a stand-in for the s/h2 input near vdda/2
vresidue residue load 0
xload_n load load 0 0 sg13_hv_nmos w=5u l=5u ng=1 m=1
xload_p load load vdda vdda sg13_hv_pmos w=20u l=5u ng=1 m=1
xwire_residue residue 0 cparasitic C=50f

.tran 0.02n 440n 150n
.control
save i(vmeter) i(vresidue) v(phi1) v(phi2) v(mark)

* the operating point is a 6 us power-up from a 10 ns supply ramp with the
* clock held low, because the solver's own point failed at ss_cold
optran 0 0 0 1n 6u 10n
run
wrdata sh_acq.txt i(vmeter) v(phi2) v(phi1) i(vresidue) v(mark)
.endc
.end
