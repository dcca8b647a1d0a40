* 1-bit block: s/h and one comparator, included after bitblock.spice, which brings sh
.subckt bitblock1 vdda vssa iin track trackb strobe bit ibias_sh trim0 trim1 trim2 trim3 trim4
xsh vdda vssa iin held track trackb ibias_sh trim0 trim1 trim2 trim3 trim4 sh
* out is high for current into iin, and the bit is its complement
xcomparator vdda vssa held strobe positive bit comparator
.ends bitblock1
