GYRON sample-and-hold i-v converter loop gain, Tian's double injection
.include ../design/bitcell.spice
.include ../design/sh.spice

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

* static phases through 50 ohm, tracking to start with
vtrack track_source 0 {vdd}
rtrack track_source track 50
vtrackb trackb_source 0 0
rtrackb trackb_source trackb 50
vstrobe strobe_source 0 0
rstrobe strobe_source strobe 50

* trim code 0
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
xcell vdda 0 held residue strobe lo hi ib_mirror ib_dac bitcell
xwire_held held 0 cparasitic C=20f
xload_n residue residue 0 0 sg13_hv_nmos w=5u l=5u ng=1 m=1
xload_p residue residue vdda vdda sg13_hv_pmos w=20u l=5u ng=1 m=1
xwire_residue residue 0 cparasitic C=50f

* probes across the rsil stub rw at the loop amplifier gate, so at dc they
* only short it; x returns the loop, xg drives the amplifier
vprobe xsh.xcore.x xsh.xcore.xg dc 0 ac 1
iprobe 0 xsh.xcore.xg dc 0 ac 0

.control
op
let supply_now = v(vdda)
set supply = "$&supply_now"

* input at -1, 0 and +1 of full scale while tracking, then the hold phase
alter @isignal[dc] = -20u
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 10g
let tv = -v(xsh.xcore.x)/v(xsh.xcore.xg)
set first = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let ix = i(vprobe)
let ti = -ix/(ix + 1)
let loop = ({$first}.tv * ti - 1)/({$first}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata sh_loop_low.txt loop_re loop_im

alter @isignal[dc] = 0
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 10g
let tv = -v(xsh.xcore.x)/v(xsh.xcore.xg)
set first = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let ix = i(vprobe)
let ti = -ix/(ix + 1)
let loop = ({$first}.tv * ti - 1)/({$first}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata sh_loop_mid.txt loop_re loop_im

alter @isignal[dc] = 20u
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 10g
let tv = -v(xsh.xcore.x)/v(xsh.xcore.xg)
set first = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let ix = i(vprobe)
let ti = -ix/(ix + 1)
let loop = ({$first}.tv * ti - 1)/({$first}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata sh_loop_high.txt loop_re loop_im

alter @vtrack[dc] = 0
alter @vtrackb[dc] = $supply
alter @isignal[dc] = 0
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1k 10g
let tv = -v(xsh.xcore.x)/v(xsh.xcore.xg)
set first = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let ix = i(vprobe)
let ti = -ix/(ix + 1)
let loop = ({$first}.tv * ti - 1)/({$first}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata sh_loop_hold.txt loop_re loop_im
.endc
.end
