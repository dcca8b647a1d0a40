* 1.5-bit bit block: s/h and bit cell
.include sh.spice
.subckt bitblock vdda vssa iin iout track trackb strobe lo hi ibias_sh ibias_mirror ibias_dac trim0 trim1 trim2 trim3 trim4
xsh vdda vssa iin held track trackb ibias_sh trim0 trim1 trim2 trim3 trim4 sh
xcell vdda vssa held iout strobe lo hi ibias_mirror ibias_dac bitcell
.ends bitblock
