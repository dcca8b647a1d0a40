GYRON sample-and-hold static transfer in track, drawn core
.include ../design/sh.spice

vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

* ibias sink: bench reference through an nmos cascode mirror
iref vdda nref 10u
xr1 nref nref 0 0 sg13_hv_nmos w=4u l=4u
xr2 nsrc nref 0 0 sg13_hv_nmos w=4u l=4u
vcas ncas 0 1.4
xr3 nsink ncas nsrc 0 sg13_hv_nmos w=8u l=0.5u
vmref ibias nsink 0

* tracking, trim code 0
vtrack track_high 0 {vdd}
rtrack track_high track 1k
vtrackb trackb_low 0 0
rtrackb trackb_low trackb 1k
vtrim trim_low 0 0
rtrim0 trim_low trim0 10k
rtrim1 trim_low trim1 10k
rtrim2 trim_low trim2 10k
rtrim3 trim_low trim3 10k
rtrim4 trim_low trim4 10k

* input through 10 Mohm, output held at vdda/2
isignal 0 x dc 0
rsource x half 10meg
xsh vdda 0 x held track trackb ibias trim0 trim1 trim2 trim3 trim4 sh
vmeter held out_held 0
rload out_held half 100

.dc isignal -20u 20u 2u
.control
save i(vmeter)
run
wrdata sh_core_static.txt i(vmeter)
.endc
.end
