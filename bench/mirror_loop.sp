GYRON 2x mirror input regulation loop gain, Tian's double injection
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

* static phases through 50 ohm, s/h tracking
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
xwire_held held 0 cparasitic C=20f
xcell vdda 0 held residue strobe lo hi ib_mirror ib_dac bitcell
xload residue half 0 rppd w=1e-6 l=2e-6 b=0 m=1

* probes across the stub between the amplifier output h and the gate of the
* common-gate input, so at dc they only short it
vprobe xcell.xmirror.h xcell.xmirror.gate dc 0 ac 1
iprobe 0 xcell.xmirror.gate dc 0 ac 0

.control
* s/h output at -1, 0 and +1 of full scale, tv and ti are the returned
* ratios of the voltage and the current injection
foreach level -20u 0 20u
  alter @isignal[dc] = $level
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1k 10g
  let tv = -v(xcell.xmirror.h)/v(xcell.xmirror.gate)
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1k 10g
  let ix = i(vprobe)
  let ti = -ix/(ix + 1)
  let loop = ({$voltage_plot}.tv * ti - 1)/({$voltage_plot}.tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata mirror_loop_{$level}.txt loop_re loop_im
end
.endc
.end
