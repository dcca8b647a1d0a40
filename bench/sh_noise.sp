GYRON sample-and-hold noise, a two-part estimate from .noise
.include ../design/sh.spice

vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

* bias, unused outputs sink from the supply
xbias vdda 0 ib_0 ib_1 ib_sh ib_3 ib_4 ib_5 ib_6 ib_7 ib_8 ib_9 bias_gen
rspare0 vdda ib_0 100k
rspare1 vdda ib_1 100k
rspare3 vdda ib_3 100k
rspare4 vdda ib_4 100k
rspare5 vdda ib_5 100k
rspare6 vdda ib_6 100k
rspare7 vdda ib_7 100k
rspare8 vdda ib_8 100k
rspare9 vdda ib_9 100k

* static phases through 50 ohm, tracking to start with
vtrack track_source 0 {vdd}
rtrack track_source track 50
vtrackb trackb_source 0 0
rtrackb trackb_source trackb 50

* trim code 0
vtrim trim_low 0 0
rtrim0 trim_low trim0 10k
rtrim1 trim_low trim1 10k
rtrim2 trim_low trim2 10k
rtrim3 trim_low trim3 10k
rtrim4 trim_low trim4 10k

* input current with 10 Mohm and 100 fF of source impedance
isignal 0 x dc 0 ac 1
rsource x half 10meg
csource x 0 100f

xsh vdda 0 x held track trackb ib_sh trim0 trim1 trim2 trim3 trim4 sh
xwire_held held 0 cparasitic C=20f

* output sensed on a quiet kit load near vdda/2, 500 kohm and 1 pF,
* whose impedance is measured with iprobe
vmeter held out 0
xsense_r out half 0 rppd w=0.5e-6 l=961.5e-6 m=1 b=0
xsense_c out 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
iprobe 0 out dc 0 ac 0

.control
op
let supply_now = v(vdda)
set supply = "$&supply_now"

* tracking: current gain, output pair transconductance, hold-node noise
ac dec 20 1k 10g
let gain = mag(i(vmeter))
let hold_diff = mag(v(xsh.xcore.h1) - v(xsh.xcore.h2))
wrdata sh_noise_track_ac.txt gain hold_diff
noise v(xsh.xcore.h1,xsh.xcore.h2) isignal dec 20 1k 10g 1
setplot noise1
wrdata sh_noise_frozen.txt onoise_spectrum
setplot noise2
print all > sh_noise_track_parts.txt

* holding: output current noise with the hold nodes at their held voltages,
* the second noise run makes plots noise3 and noise4
alter @vtrack[dc] = 0
alter @vtrackb[dc] = $supply
noise v(out) isignal dec 20 1k 1g 1
setplot noise3
wrdata sh_noise_output.txt onoise_spectrum
setplot noise4
print all > sh_noise_hold_parts.txt
alter @isignal[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 1g
let load = mag(v(out))
wrdata sh_noise_load.txt load
.endc
.end
