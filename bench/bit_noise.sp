GYRON bit cell noise, 2x mirror with its offset and threshold sources
.include ../design/bitcell.spice

vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

* bias, unused outputs sink from the supply
xbias vdda 0 ib_0 ib_1 ib_2 ib_mirror ib_4 ib_5 ib_6 ib_7 ib_8 ib_9 bias_gen
rspare0 vdda ib_0 100k
rspare1 vdda ib_1 100k
rspare2 vdda ib_2 100k
rspare4 vdda ib_4 100k
rspare5 vdda ib_5 100k
rspare6 vdda ib_6 100k
rspare7 vdda ib_7 100k
rspare8 vdda ib_8 100k
rspare9 vdda ib_9 100k

* s/h output as a current with its wiring
isignal 0 held dc 0 ac 1
xwire_held held 0 cparasitic C=120f

xmirror vdda 0 held iout cmp_lo cmp_hi ib_mirror mirror2x

* comparator inputs near their trip point
xload_lo cmp_lo half 0 rppd w=1e-6 l=2e-6 m=1 b=0
xload_hi cmp_hi half 0 rppd w=1e-6 l=2e-6 m=1 b=0

* output current into vdda/2, read as a voltage by a noiseless 1 ohm
* transresistance because .noise takes only voltages
vmeter iout half 0
hsense sense 0 vmeter 1

.control
op
ac dec 20 1k 1g
let gain = mag(i(vmeter))
wrdata bit_noise_gain.txt gain
noise v(sense) isignal dec 20 1k 1g 1
setplot noise1
wrdata bit_noise_output.txt onoise_spectrum
setplot noise2
print all > bit_noise_parts.txt
.endc
.end
