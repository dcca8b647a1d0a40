* cells of the lookup case
.subckt sh vdda vssa iin iout track trackb
xcore vdda vssa iin iout track trackb sh_core
.ends sh

.subckt sh_core vdda vssa iin iout track trackb
XM1 h1 trackb iin vdda sg13_hv_pmos w=20u l=0.5u ng=2 m=1
XM2 iout h1
* the follower, continued
+ ss ss sg13_hv_pmos w=6.7u l=1u ng=2 m=1
XC1 h1 vssa cap_cmim w=25.8e-6 l=25.8e-6 m=1
XRF1 iout vssa vssa rppd w=0.5e-6 l=9.615e-6 m=1 b=0
Cfloat1 h1 0 1f
.ends sh_core
