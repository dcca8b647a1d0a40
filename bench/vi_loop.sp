GYRON input transconductor loop gain, Tian's double injection
.include ../design/sh.spice

vdda vdda 0 {vdd}

xbias vdda 0 ib_opamp ib_vi ib_2 ib_3 ib_4 ib_5 ib_6 ib_7 ib_8 ib_9 bias_gen
xspare3 ib_3 ib_3 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
xspare4 ib_4 ib_4 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
xspare5 ib_5 ib_5 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
xspare6 ib_6 ib_6 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
xspare7 ib_7 ib_7 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
xspare8 ib_8 ib_8 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1
xspare9 ib_9 ib_9 vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=1

* input and common mode through 50 ohm
vinput input_source 0 1.0
rinput input_source vin 50
vcommon common_source 0 1.0
rcommon common_source vcm 50

* loop broken between the op-amp output and the follower gate
xamp vdda 0 vin fb drive ib_opamp opamp
vprobe gate drive dc 0 ac 1
iprobe 0 drive dc 0 ac 0
xout vdda 0 gate fb vcm iout ib_vi vi_out
xwire iout 0 cparasitic C=50f

* s/h1 tracking as the load, its output into 500 ohm at vdda/2
vhalf half 0 {vdd/2}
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
xsh vdda 0 iout held track trackb ib_2 trim0 trim1 trim2 trim3 trim4 sh
xload held half 0 rppd w=1e-6 l=2e-6 b=0 m=1

.control
* tv and ti are the returned ratios of the voltage and the current injection
* low end of the input range
alter @vinput[dc] = 0.5
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 10g
let tv = -v(drive)/v(gate)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let ix = -i(vprobe)
let ti = -(ix - 1)/ix
let loop = (ac1.tv * ti - 1)/(ac1.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata vi_loop_low.txt loop_re loop_im

* input at vcm
alter @vinput[dc] = 1.0
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 10g
let tv = -v(drive)/v(gate)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let ix = -i(vprobe)
let ti = -(ix - 1)/ix
let loop = (ac3.tv * ti - 1)/(ac3.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata vi_loop_mid.txt loop_re loop_im

* high end of the input range
alter @vinput[dc] = 1.5
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 10g
let tv = -v(drive)/v(gate)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let ix = -i(vprobe)
let ti = -(ix - 1)/ix
let loop = (ac5.tv * ti - 1)/(ac5.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata vi_loop_high.txt loop_re loop_im
.endc
.end
