S/H noise, attempt 1
====================

The first circuit in transistors carried the I-V converter of the reference paper (Fig. 3 and Fig. 4 of "A Current-Mode Bit-Block Circuit Applicable to Low-Voltage, Low-Power Pipeline Video-Speed A/D Converters") with a loop amplifier of two resistive gain stages, later one weak-inversion stage with cascodes and a Miller capacitor from x to g7. The hold capacitors hung on the same followers that drove the pair gates, and node x carried CX (40 x 40 um) for the loop's phase margin.

The estimate has two parts that add in power. The frozen part is the differential voltage noise on the hold capacitors in track, 1 kHz to 10 GHz, times the output pair's transconductance. The output part is the output current noise in hold, 1 kHz to (pi/2) f_3dB.

Figures
-------

sh_noise, schematic S/H, trim code 0, 2026-12-21.

=========  ===========  =============
Corner     Input, nA    Frozen part
=========  ===========  =============
tt         105.3
ss_cold    94.8         92 nA
ss_hot     78.8
ff_cold    139.0
=========  ===========  =============

Contributors
------------

The ranking of this run was read from the device-level entries of the integrated noise listing. For the PSP MOS and the r3_cmc resistors of the kit those entries carry the input-referred value of one of the device's own sources and not the device's output noise, so the ranking of this attempt is void. No per-source sums were taken on this circuit. What stands is the split by part: the frozen part made 92 nA of 94.8 nA at ss_cold and the output part 24 nA.

Why it stopped
--------------

The frozen part was four times the kT/C figure that the plan had assumed, so the loop around node x, and not the hold capacitors, set the noise. The next attempt took the hold capacitors off the pair-gate followers, which also mended the dynamic linearity.
