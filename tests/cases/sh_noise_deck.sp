small s/h deck for the device lookup
.include sh_noise_cells.spice

vdda vdda 0 3.3
vtrack track 0 3.3
vtrackb trackb 0 0
isignal 0 x dc 0 ac 1
rsource x 0 10meg
xsh vdda 0 x held track trackb sh

.control
noise v(held) isignal dec 10 1k 1g 1
.endc
.end
