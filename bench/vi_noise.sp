GYRON input transconductor noise through a tracking s/h1
.include ../design/vi.spice
.include ../design/sh.spice

vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

xbias vdda 0 ib_opamp ib_vi ib_sh ib_3 ib_4 ib_5 ib_6 ib_7 ib_8 ib_9 bias_gen
rspare3 vdda ib_3 100k
rspare4 vdda ib_4 100k
rspare5 vdda ib_5 100k
rspare6 vdda ib_6 100k
rspare7 vdda ib_7 100k
rspare8 vdda ib_8 100k
rspare9 vdda ib_9 100k

* input at the common mode through 50 ohm
vinput input_source 0 1.0 ac 1
rinput input_source vin 50
vcommon common_source 0 1.0
rcommon common_source vcm 50

xvi vdda 0 vin vcm iout ib_opamp ib_vi vi
xwire iout 0 cparasitic C=50f
vinto iout sh_in 0

* s/h1 tracking, trim code 0
vtrack track_source 0 {vdd}
rtrack track_source track 50
vtrackb trackb_source 0 0
rtrackb trackb_source trackb 50
vtrim trim_low 0 0
rtrim0 trim_low trim0 10k
rtrim1 trim_low trim1 10k
rtrim2 trim_low trim2 10k
rtrim3 trim_low trim3 10k
rtrim4 trim_low trim4 10k
xsh vdda 0 sh_in held track trackb ib_sh trim0 trim1 trim2 trim3 trim4 sh

* s/h output current sensed by a noiseless transresistance of 1 ohm
vmeter held half 0
hsense sense 0 vmeter 1

.control
op
ac dec 20 1k 10g
let transfer = mag(i(vmeter) / i(vinto))
wrdata vi_noise_gain.txt transfer
noise v(sense) vinput dec 20 1k 10g 1
setplot noise1
wrdata vi_noise_spectrum.txt onoise_spectrum
setplot noise2
print all > vi_noise_parts.txt
.endc
.end
