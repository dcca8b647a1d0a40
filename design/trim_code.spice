* gain trim of every s/h, chosen at tt and kept for all corners
.param trim_code=8

.subckt trim_tie vdda vssa trim0 trim1 trim2 trim3 trim4
.param word={trim_code < 0 ? trim_code + 32 : trim_code}
xbit0 vdda vssa trim0 tie_bit bit={floor(word / 1) - 2 * floor(word / 2)}
xbit1 vdda vssa trim1 tie_bit bit={floor(word / 2) - 2 * floor(word / 4)}
xbit2 vdda vssa trim2 tie_bit bit={floor(word / 4) - 2 * floor(word / 8)}
xbit3 vdda vssa trim3 tie_bit bit={floor(word / 8) - 2 * floor(word / 16)}
xbit4 vdda vssa trim4 tie_bit bit={floor(word / 16) - 2 * floor(word / 32)}
.ends trim_tie

.subckt tie_bit vdda vssa out bit=0
.if (bit > 0.5)
xhigh out vssa vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 m=1
.else
xlow out vdda vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.endif
.ends tie_bit
