S/H noise, attempt 2
====================

The hold capacitors got followers of their own (M11, M12 with sinks MS11, MS12), so M9 and M10 drive only the pair gates and the Miller capacitor. With the load off the loop, CX went from 40 x 40 um to 32 x 32 um and CC from 18 x 18 um to 13 x 13 um at the same phase margin. This version landed as the first circuit.

Figures
-------

sh_noise, schematic S/H, 2026-12-21.

=========  ===========  ==============  ==============
Corner     Input, nA    Frozen part     Output part
=========  ===========  ==============  ==============
tt         95.3
ss_cold    84.8
ss_hot     71.0
ff_cold    128.0
all                     65 to 120 nA    28 to 44 nA
=========  ===========  ==============  ==============

Contributors
------------

Summed by source in power per device at ss_hot (the per-source entries of the integrated listing, which add to the listed total, while the device-level entries added to 4.2 mV against a total of 0.83 mV):

===========================================================  =====================
Source                                                       Share
===========================================================  =====================
Frozen part, 0.83 mV rms across the hold nodes
loop amplifier holding x (pair, helper sources, tail, loads)  about 80 %
converter NMOS mirror MM5, MM7                               11 %
pair M5, M7                                                  5 %
Output part
flicker noise of M1, M2 (6.7 um2 of gate each) and the
PMOS output mirror                                           63 %
===========================================================  =====================

The amplifier's voltage noise at x drives current through the capacitance there (about 1.8 pF with CX and CC), about 4.3 pA/sqrt(Hz) in band against 1.5 pA/sqrt(Hz) from the pair alone. The sampling switches that the device-level entries had put first give 28 uV at the output by their own sources.

Why it stopped
--------------

The topology carried the loop amplifier's noise onto the held voltage through CX, so no sizing inside it could reach the pair floor. The third attempt removed the capacitance at x.
