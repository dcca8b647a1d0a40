* sample-and-hold, core and bias
.subckt sh vdda vssa iin iout track trackb ibias trim0 trim1 trim2 trim3 trim4
xcore vdda vssa iin track trackb ibias iout pbc pcas nmc nb vref nf nfc pmc cx ts1 sh_core
xbias vdda vssa ibias trim0 trim1 trim2 trim3 trim4 pbc pcas nmc nb vref nf nfc pmc cx ts1 sh_bias
.ends sh
