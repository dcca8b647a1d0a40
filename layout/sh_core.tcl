drc off
snap internal
source [file join [file dirname [file normalize [info script]]] lib draw.tcl]
load sh_core_draw

# rows from bottom to top, the pairs split into single fingers for their ABBA rows
set rows {
    {
        {MT1 pmos 10 2 30 te1 ibias vdda vdda}
        {MT2 pmos 10 2 30 ts1 ibias vdda vdda}
    }
    {
        {MT1C pmos 10 1 30 se pbc te1 vdda}
        {MSIP pmos 20 0.5 4 x trackb iin vdda}
        {MSDP pmos 10 0.5 2 cx track iin vdda}
        {MHP pmos 10 0.5 2 x track cxh vdda}
        {MT2C pmos 10 1 30 ss pbc ts1 vdda}
    }
    {
        {MC5 pmos 11 0.5 4 x pcas d5 d5}
        {dummy3 pmos 3.35 1 1 se se se se}
        {M5a pmos 3.35 1 1 d5 g5 se se}
        {M7a pmos 3.35 1 1 d7 g7 se se}
        {M7b pmos 3.35 1 1 d7 g7 se se}
        {M5b pmos 3.35 1 1 d5 g5 se se}
        {dummy4 pmos 3.35 1 1 se se se se}
        {MC7 pmos 5.5 0.5 4 y7 pcas d7 d7}
    }
    {
        {CC cap 10 10 x g7}
        {RW rsil 1 2 x xg}
        {RB1 rppd 0.5 17.9 vdda b1}
        {M11 nmos 4 0.45 4 vdda b1 s5 sub}
        {MTN1 nmos 10 0.5 1 h1 track s5 sub}
        {M9 nmos 4 0.45 4 vdda b1 g5 sub}
        {MB21C nmos 10 0.5 2 b1 vdda c1 sub}
        {MB22 nmos 8 0.5 4 c1 vref sb sub}
        {MB21 nmos 8 0.5 4 c2 xg sb sub}
        {MB22C nmos 10 0.5 2 b2 vdda c2 sub}
        {MM5C nmos 8 1 1 x nmc m5 sub}
        {MM5 nmos 5 0.5 1 m5 y7 vssa sub}
        {MM7 nmos 5 0.5 1 m7 y7 vssa sub}
        {MM7C nmos 8 1 1 y7 nmc m7 sub}
        {MSIN nmos 20 0.5 2 x track iin sub}
        {MSDN nmos 10 0.5 1 cx trackb iin sub}
        {MHN nmos 10 0.5 1 x trackb cxh sub}
        {M10 nmos 4 0.45 4 vdda b2 g7 sub}
        {MTN2 nmos 10 0.5 1 h2 track s7 sub}
        {M12 nmos 4 0.45 4 vdda b2 s7 sub}
        {RB2 rppd 0.5 17.9 vdda b2}
        {CXH cap 8.5 8.5 cxh vssa}
    }
    {
        {MS11 nmos 11 1 15 s5 nb vssa sub}
        {MS9 nmos 11 1 15 g5 nb vssa sub}
        {MBT nmos 22 2 12 sb nb vssa sub}
        {MS10 nmos 11 1 15 g7 nb vssa sub}
        {MS12 nmos 11 1 15 s7 nb vssa sub}
    }
    {
        {MTP1 pmos 20 0.5 1 h1 trackb s5 h1}
        {MC1 pmos 11 0.5 4 f1 pcas d1 d1}
        {dummy1 pmos 3.35 1 1 ss ss ss ss}
        {M1a pmos 3.35 1 1 d1 h1 ss ss}
        {M2a pmos 3.35 1 1 d2 h2 ss ss}
        {M2b pmos 3.35 1 1 d2 h2 ss ss}
        {M1b pmos 3.35 1 1 d1 h1 ss ss}
        {dummy2 pmos 3.35 1 1 ss ss ss ss}
        {MC2 pmos 11 0.5 4 f2 pcas d2 d2}
        {MTP2 pmos 20 0.5 1 h2 trackb s7 h2}
    }
    {
        {C1 cap 25.8 25.8 h1 vssa}
        {C2 cap 25.8 25.8 h2 vssa}
    }
    {
        {MF1 nmos 16.25 2 8 f1 nf rf1 sub}
        {RF1 rppd 0.5 9.615 rf1 vssa}
        {MFC1 nmos 10 1 4 iout nfc f1 sub}
        {RP1 rppd 0.5 9.615 vdda rp1}
        {MPC1 pmos 12 0.5 2 iout pmc pq1 vdda}
        {MP1 pmos 6 0.5 2 pq1 pm rp1 vdda}
        {MP2 pmos 6 0.5 2 pq2 pm rp2 vdda}
        {MPC2 pmos 12 0.5 2 pm pmc pq2 vdda}
        {RP2 rppd 0.5 9.615 vdda rp2}
        {MFC2 nmos 10 1 4 pm nfc f2 sub}
        {RF2 rppd 0.5 9.615 rf2 vssa}
        {MF2 nmos 16.25 2 8 f2 nf rf2 sub}
    }
}
set ports {vdda vssa iin track trackb ibias iout pbc pcas nmc nb vref nf nfc pmc cx ts1}

rows $rows 1.0
ports $ports

finish sh_core
quit -noprompt
