* input transconductor: op-amp closing the loop around the vi_out follower
.subckt vi vdda vssa vin vcm iout ibias_opamp ibias_out
xamp vdda vssa vin fb gate ibias_opamp opamp
xout vdda vssa gate fb vcm iout ibias_out vi_out
.ends vi
