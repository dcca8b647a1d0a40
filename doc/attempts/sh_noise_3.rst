S/H noise, attempt 3
====================

Node x carries only its devices, its wiring and the Miller capacitor. CX was removed and CC went from 13 x 13 um to 7 x 7 um. The loop amplifier pair MB21, MB22 went from 100/0.5 um in weak inversion to 8/1 um in strong inversion, the helper sources MH1, MH2 were removed, and RB1, RB2 (17.9 um of rppd) carry the whole amplifier current. CXH is switched onto x in hold only, for the hold-phase margin.

Figures
-------

=========  ====================  ====================
Corner     Schematic S/H, nA     Drawn core, nA
=========  ====================  ====================
tt         55.9                  66.13
ss_cold    50.4                  58.10
ss_hot     44.3                  51.34
ff_cold    71.2                  86.60
=========  ====================  ====================

The schematic column is sh_noise on 2026-12-22 before the acquisition work. The drawn-core column is sh_noise on the extracted sh_core with the faster loop of acquisition attempt 4 and the separate vref divider of attempt 5 (2026-12-22), the circuit that is signed off. The loop pair of 32/0.5 um widened the track band from 57.3 to 78.4 MHz at tt and from 39.0 to 52.4 MHz at ss_hot, and the noise band with it, which the 20 ns acquisition row needs.

Contributors
------------

Summed by source in power per device. The per-source sums match the listed total within 0.01 % at every corner.

===============================================================  ==============
Track listing (frozen part)                                      Share
===============================================================  ==============
converter NMOS mirror MM5, MM7 and its cascodes                  26 to 33 %
loop amplifier pair with its tail and cascodes                   29 to 39 %
RB1, RB2                                                         13 to 15 %
pair M5, M7                                                      11 to 14 %
followers and their sinks                                        7 to 9 %
===============================================================  ==============

===============================================================  ==============
Hold listing (output part)                                       Share
===============================================================  ==============
output pair M1, M2                                               39 to 53 %
PMOS output mirror with RP1, RP2                                 25 to 32 %
folding sinks with RF1, RF2                                      18 to 23 %
of which flicker noise, all devices                              56 to 65 %
===============================================================  ==============

Two trials at ss_hot were not kept. Degenerating MM5 and MM7 with 20 kOhm of rppd cut the frozen part to 31.6 nA, but at +20 uA the loop gain collapsed (unity at 6.8 MHz). Four times the gate area in M1, M2, M5, M7, MP1 and MP2 moved the output part only from 27.9 to 24.8 nA, slowed the track band to 35 MHz and left 50 deg of hold margin.

Floor of the topology
---------------------

The pair devices set the floor: M5 and M7 frozen over the hold-node band, M1 and M2 over the next stage's noise band f_n, and kT/C times the output pair's gm. Acquisition of a full-scale step in 16 ns at the slow corners needs f_3dB of at least 70 MHz, so f_n is about 115 MHz. A device adds sqrt(4 kT gamma gm f_n) of current noise. With gm about 80 uS, f_n about 115 MHz and gamma 0.7 to 1 each of the four pair devices adds 10.3 to 12.3 nA at 300 K, and kT/C of two 1 pF capacitors times 80 uS adds 7.3 nA, which sum in power to 22 to 26 nA at 20 uA of full scale. The plan puts the same floor at 24 to 28 nA, with 10 to 15 % more where the band is set by the step of four times full scale that acquisition is judged on (GYRON architecture, section Budgets). The pairs cannot take more overdrive to lower their gm per ampere, because a PMOS pair at 0.6 V of overdrive leaves its tail 0.1 to 0.2 V at 3.0 V (GYRON design review, case R32). For the sizes of this attempt the floor is 18 to 20 nA at ss_hot and 26 to 31 nA at ff_cold. With every other device at the noise rules of the plan the S/H should come near 32 nA.

Why it stopped
--------------

The floor of the pair devices alone lies above 15 nA at the band that acquisition needs, so the row is out of reach for this topology. The figure stands at 2.3 to 2.6 times the floor of its own sizes. The other devices' share (the converter mirror, the loop amplifier, the output mirror and the folding sinks) is the noise and matching redesign that follows the model.
