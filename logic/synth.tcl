# yosys -c logic/synth.tcl, with STAGES and OUT in the environment
yosys -import

set stages $::env(STAGES)
set out $::env(OUT)
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang -G STAGES=$stages logic/correct.sv --top correct
hierarchy -top correct
synth -top correct -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty

# ports joined by plain wires get buffers, so every net is a cell pin
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
write_verilog -noattr -noexpr $out.v
