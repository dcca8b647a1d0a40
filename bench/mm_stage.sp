GYRON first-stage gain and thresholds under mismatch
.include ../design/bitcell.spice
.include ../design/sh.spice
.param mc_mm_switch=1

vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

xbias vdda 0 ib_0 ib_1 ib_sh ib_mirror ib_dac ib_5 ib_6 ib_7 ib_8 ib_9 bias_gen
rspare0 vdda ib_0 100k
rspare1 vdda ib_1 100k
rspare5 vdda ib_5 100k
rspare6 vdda ib_6 100k
rspare7 vdda ib_7 100k
rspare8 vdda ib_8 100k
rspare9 vdda ib_9 100k

* s/h1 tracking, trim code 0, strobe held low
vtrack track_source 0 {vdd}
rtrack track_source track 50
vtrackb trackb_source 0 0
rtrackb trackb_source trackb 50
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 50
vtrim trim_low 0 0
rtrim0 trim_low trim0 10k
rtrim1 trim_low trim1 10k
rtrim2 trim_low trim2 10k
rtrim3 trim_low trim3 10k
rtrim4 trim_low trim4 10k

* input current with 10 Mohm and 100 fF of source impedance
isignal 0 x dc 0
rsource x half 10meg
csource x 0 100f

xsh vdda 0 x held track trackb ib_sh trim0 trim1 trim2 trim3 trim4 sh
xwire_held held 0 cparasitic C=20f
xcell vdda 0 held residue strobe lo hi ib_mirror ib_dac bitcell
vmeter residue half 0

* the comparators decide continuously and the strobe only latches, so a
* threshold is where a first inverter switches in a dc sweep, found coarse
* and then in a fine sweep around it
.control
save i(vmeter) v(vdda) v(xcell.xcomp_lo.dp) v(xcell.xcomp_hi.dp)
dc isignal -15u 15u 100n
wrdata mm_stage.txt i(vmeter) v(xcell.xcomp_lo.dp) v(xcell.xcomp_hi.dp)
let half_supply = v(vdda)[0] / 2
set half = "$&half_supply"
meas dc coarse_lo when v(xcell.xcomp_lo.dp)=$half cross=1
meas dc coarse_hi when v(xcell.xcomp_hi.dp)=$half cross=1
let lo_from = coarse_lo - 100n
let lo_to = coarse_lo + 100n
let hi_from = coarse_hi - 100n
let hi_to = coarse_hi + 100n
set lo_from = "$&lo_from"
set lo_to = "$&lo_to"
set hi_from = "$&hi_from"
set hi_to = "$&hi_to"
dc isignal $lo_from $lo_to 2n
wrdata mm_stage_lo.txt v(xcell.xcomp_lo.dp)
dc isignal $hi_from $hi_to 2n
wrdata mm_stage_hi.txt v(xcell.xcomp_hi.dp)
.endc
.end
