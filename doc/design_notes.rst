Design notes
============

Each entry is a failure met during design, with its cause and the fix. Figures name the bench or deck, the corner and the date of the run. "By-hand deck" means an ngspice deck outside the project, run on the schematic netlist with the same corner sections as the benches. A figure given without a bench or deck name comes from such a by-hand deck, run on the schematic on 2026-12-21. Since the S/H core and the DAC were drawn, bench figures are on their extracted layouts unless a note says schematic.

Bias generator
--------------

Start-up slower than 2 us
   The first cascoded output settled in 2.26 us at ss_hot (bias_start, 2026-12-21). The shared gate line of the ten output mirrors is about 60 pF, and the degenerated 40 uA reference branch charged it too slowly. The reference branch now runs at 80 uA, and the same bench reads 1.24 us at ss_hot.

Output current over temperature
   A constant-gm loop on rppd follows 1/(mobility R^2), so 10 uA at 27 C would become about 7.7 uA at -20 C and 13 uA at 85 C. rsil alone over-compensates (11.5 uA to 9.0 uA from -20 C to 85 C). The loop resistor is therefore 700 um of rsil in series with 18.6 um of rppd, about 4.9 kOhm each. By-hand deck at tt: 10.15 uA at -20 C, 10.04 uA at 27 C, 10.08 uA at 85 C. Across the corners the kit's resistor spread remains: 8.74 uA at ss_cold, 8.60 uA at ss_hot, 12.03 uA at ff_cold (2026-12-21).

DAC unit current over the resistor corners
   unit reads 20.07 uA at tt, 17.47 uA at ss_cold, 17.20 uA at ss_hot and 24.06 uA at ff_cold, and 16.67 uA at the crossing of ff with wcs passives (schematic, 2026-12-22). The constant-gm loop gives a current that follows 1/(mobility R^2), and rppd and rsil both rise by 10 to 14 % at wcs, so the current falls by about 14 % there. The plan allows -5 % at the lowest corner. A current referenced to a bandgap voltage across rppd would still follow rppd (about -9 % at wcs), so -5 % needs a trimmed or external reference. No such reference is built. The remaining -14 % costs about 1.3 dB of model SNDR at ss_hot (0.09 dB for each 1 % of full scale lost), because the model's tone is -1 dBFS of the corner's own full scale while the noise stays.

Slow tail of the output gate line
   The offset sources of mirror2x follow bias_gen, and the 100 uA iout source needs 0.02 % to stay within 20 nA, which took 2.36 us at ss_hot (powerup, schematic bias_gen and mirror2x, 2026-12-23). The shared gate line nbo carries about 88 pF at tt (M12 39 pF, each output 4.9 pF), and the degenerated master drives it with a pole at 0.60 MHz at ss_hot (by-hand ac deck). The constant-gm loop also overshoots at start, with M3 at 519 uA 80 ns after the ramp against 69 uA settled (ss_hot). M12 and M40 to M49 are now 10 um long at the same W/L, which moves the pole to 1.29 MHz, and ib4 and ib7 give 20 uA for the DAC references with twice the gate and rppd area. bias_start then reads 0.871, 0.896, 1.025 and 0.751 us at tt, ss_cold, ss_hot and ff_cold, and the offset sources are ready at 1.33 to 1.85 us (powerup, 2026-12-23). Four other steps were run by hand at ss_hot and not kept. Twice the master current reached 0.1 % only at 2.28 us, because the overshoot grew. Half the degeneration reached it at 1.63 us. A weaker start-up device M22 only delayed the start (2.24 to 2.69 us). 8 um long sinks were slightly faster with more noise, and a shorter M3 sped up the bias but slowed the DAC. The matching of the bias_gen outputs with less gate area in the sinks was not simulated.

Input transconductor
--------------------

Loop open at ss_cold with the input at 1.5 V
   vi_loop could not find a unity crossing because the loop gain was near zero. The follower drain sat at about 1.6 V under a 40/1 um PMOS mirror, so the follower left saturation and the op-amp output hit the rail. A 200/1 um output mirror with less degeneration moved the follower gate to at most 2.69 V at 3.0 V supply, and the loop closes at every corner.

Gain error and bend of the transconductor
   A DC sweep of vin into a load at vdda/2 read +1.4 % of gain error and 0.18 % of full scale deviation at tt. The output conductance of the 4 um long bias sink added to the signal. 8 um long sinks and an rsil 1.1 % longer than 25 kOhm gave -0.03 % and 0.12 % (by-hand deck, tt, 2026-12-21).

Input transconductor noise and range
   .noise at ss_hot gives 46 nA rms of vi output current noise from 1 kHz to 135 MHz (by-hand deck, 2026-12-21), against 12 nA in the plan. The output mirror is only lightly degenerated (0.08 V) to leave the follower drain room at ss_cold, and the gate capacitance of the bias sinks bypasses their rppd degeneration inside the band. The vi gain follows rsil, -25.7 % at ss_hot and +35.8 % at ff_cold, while bias_gen is now nearly flat, so the two no longer track. At ff_cold the +-1.25 full-scale ramp of the adc bench asks for about +-34 uA, and the follower cuts off near -30 uA because its bias sink is 30 uA. Both are open. The sink was later raised to four units (entry "Latency marker one code low at ss_cold"), and it now carries 35.3 uA at ss_cold and 49.0 uA at ff_cold.

Transconductor noise, attempt 1
   vi_noise (S/H1 tracking as the load, the transconductor's devices summed by source, schematic, 2026-12-22) read 33.0 nA at tt before this change. The output sink M15 led with 17.9 nA, then the output mirror degeneration R8 (11.5 nA), the fb sink M9 (11.4 nA), R7 (9.0 nA) and M11 (8.6 nA). M15 was 240/8 um over 8.2 kOhm, and its gate capacitance of several pF bypassed the degeneration from about 1 MHz, so its channel noise reached the output in band. The output sink now has its own bias line (M16, M17, R10), filtered by R11 and CG near 0.7 MHz, a 12/8 um device and 0.5 V across R9. R2 lifts ncas to keep M14 in saturation. R7 and R8 went from 20 to 30 um, the most that keeps the follower in range at ss_cold (the output stays linear up to vin = 1.725 V in a by-hand DC sweep at ss_cold). CF (60 x 60 um) puts the pole at the mirror input near 30 MHz, which band-limits the follower, the fb sink and rsil. vi_noise now reads 18.8, 16.7, 15.4 and 23.3 nA at tt, ss_cold, ss_hot and ff_cold, and vi_loop 93.2, 95.1, 94.1 and 64.2 deg (schematic, 2026-12-22).
   CF was taken out again, because the whole circuit then read the latency marker four codes low at tt and the first low sample after the ramp two codes high (adc, tt and ss_cold, 2026-12-22). The 2.9 FS step of the marker charges the 60 x 60 um capacitor through the mirror's own signal current, so the large-signal response of the mirror input is far slower than its small-signal pole. Without CF the same bench reads faults = 0 at tt, and vi_noise reads 25.0, 22.2, 20.5 and 30.8 nA at tt, ss_cold, ss_hot and ff_cold, with vi_loop 93.1, 95.1, 94.0 and 68.9 deg (schematic, 2026-12-22).
   The budget of 8 nA stays out of reach for this class-A stage. The output sink and the output mirror each carry the full-scale current plus the signal, and a source degenerated by a drop V adds at least sqrt(4kT I / V). The devices on the output side (R8, M11, M13, M15, R9) alone made 16.6 nA at tt in the run with CF. A class-AB output or a smaller full-scale current is the lever left.

Unequal fingers on a matched pair
   An edit gave ng=4 to one device of each matched pair in the output mirror only. It was found on reading the netlist and corrected.

Slow start of the transconductor bias lines
   After a 10 ns supply ramp vi reached 20 nA of its operating-point output only at 4.2 to 5.3 us (by-hand start-up deck with bias_gen and vi, input at 0.7 V, load at 1.5 V, every corner, schematic, 2026-12-23). The sink line was the cause. The node that feeds the filter (nsink) settled with about 0.63 us at ss_hot, because CG charged through R11 in series with the diode's own impedance of about 70 kOhm, while nbias was within 0.2 mV by 1.9 us. R11 went to 0.5/95 um and CG to 28 x 28 um, and the nbias diode, its PMOS mirror and M4 to two units, which halves the impedance through which the gate of M9 charges. The output then came within 20 nA at 1.73 to 1.93 us with the earlier bias_gen. With the faster bias_gen outputs the powerup bench read vi at 2.15 us at ss_hot, because the filter made the output sink M15 lag the fb sink M9 while both follow bias_gen's tail. R11 is now 0.5/47.5 um and CG 20 x 20 um, about 0.06 us with the diode, and powerup reads vi at 1.55, 1.54, 1.75 and 1.39 us at tt, ss_cold, ss_hot and ff_cold, and the converter ready at 1.67, 1.61, 1.85 and 1.52 us (powerup, 2026-12-23). vi_noise reads 32.65 nA at tt and 26.60 nA at ss_hot, against 32.17 and 26.17 nA with the 0.2 us filter and 32.02 and 26.12 nA before (vi_noise, schematic, 2026-12-23). vi_loop is unchanged within 0.2 deg.

Overload recovery, attempt 1
   After three samples at 0 V, 1 V below vcm, the output into S/H1 is 3.9 to 6.2 uA off at the first hold edge and still 1.3 to 2.2 uA off at the third (vi_overload, every corner, schematic, 2026-12-23). At ss_cold during the overload M8 is cut off, with its gate at 0.10 V and fb at 0.28 V. M9 runs in triode with 73 mV across it, and nbias falls by 33 mV, from 1.083 to 1.050 V. After the input returns the op-amp output needs about 22 ns to bring M8 back into conduction, and nbias then overshoots to 1.104 V and decays with about 0.23 us. A diagnostic copy with 10 nF on nbias reads 5.05 uA, 20.5 nA and 1.3 nA at the three edges against 3.93, 1.73 and 1.34 uA without it, so the second and third samples are the kick of nbias and the first is the recovery of the follower and op-amp from cut-off (by-hand copies of vi_overload, ss_cold, schematic, 2026-12-23). At 0 V the input asks more current through rsil than the four-unit sink carries (41 against 35 uA at ss_cold). The faster bias lines above leave the figure at 4.7 to 6.8 uA, because the sample comes 48 ns after the return, so the kick must be about 100 times smaller rather than faster.

Overload recovery, attempts 2 and 3
   vi_overload read 5473, 4684, 6777 and 4930 nA at tt, ss_cold, ss_hot and ff_cold with the faster sink filter (schematic, 2026-12-23). A by-hand copy of the bench that also saves gate, fb, nbias and the op-amp nodes (ss_cold and ss_hot, schematic, 2026-12-23) shows the cause. At 0 V the input asks for more current through rsil than the sink carries, so the follower M8 cuts off, the op-amp output falls to 0.10 V and fb stops at 0.27 to 0.30 V with M9 in triode. The large gate-drain capacitance of M9 in triode pulls nbias down by 25 mV at ss_cold and 47 mV at ss_hot. After the return the op-amp output slews for about 28 ns before M8 conducts again, and nbias then overshoots by 23 to 36 mV and decays with about 0.23 us. A DC sweep of the unit bench circuit (by-hand deck, ss_cold, 2026-12-23) also shows that M9 leaves saturation below fb = 0.40 V, inside the converter ramp (0.37 V), where the sink had already lost 0.8 % of its current.

   The gate clamp M21 (an NMOS follower from vdda) holds the op-amp output above a level set by the one-unit stack M18, M19, M20 and R12, so M8 keeps conducting. A clamp current inside the range only loads the op-amp output and is absorbed by the loop. Against the same sweep without the clamp, the output differs by 2.1, 16.5, 12.9 and 48.6 nA at vin = 0.37 V (-1.25 FS of the ramp) at ss_cold, tt, ss_hot and ff_cold, and by at most 7.8 nA from 0.40 V up. With the clamp fb is back within 0.2 mV at the first hold edge, but it still falls to 0.27 V, and nbias takes nearly the same kick. vi_overload then read 3331, 2421, 3107 and 3845 nA at tt, ss_cold, ss_hot and ff_cold, vi_noise 32.68 and 26.61 nA at tt and ss_hot, vi_loop 97.2, 100.7, 97.7 and 62.0 deg, and powerup 1.75 us for vi at ss_hot. A clamp that would also keep M9 in saturation does not fit, because the triode edge of M9 lies inside the range at ss_cold. A stiffer clamp level (fb held at 0.31 V) already added 85 nA at vin = 0.37 V, since the op-amp output must sink several hundred microamperes at the clamp. The first clamp device (80/1 um) left the tt bench without an operating point (trouble at clk), and 40/1 um converges.

   The cascode M22 (160/1 um) between fb and M9 held the drain of M9 at about 0.26 V while fb swung, so the swing no longer reached nbias through M9. R1, R3 and R6 went from 190 to 95 um to give the cascode its headroom, and the drain of M9 then moved by 6 mV from vin = 0.95 V down to 0.37 V (DC sweep, ss_cold). The cascode gate came from a one-unit stack (PMOS unit, 40/1 um diode, 215 um of rppd). vi_overload read 761, 637, 1899 and 671 nA, with the low side at 0.6 to 0.8, 0.3 to 0.5 and 0.2 to 0.3 uA at the three edges, and the high side led at ss_hot with -1.9 uA at the first edge, where the op-amp output still sits at the rail of 3.0 V. vi_noise read 34.1 and 29.32 nA at tt and ss_hot, because the noise of the PMOS unit reached the output through the capacitance on the fb side of M9 (10.9 nA at ss_hot). A 30 x 30 um or 20 x 20 um cap_cmim on the cascode gate gave 32.12 and 26.21 nA, but the gate then recovered more slowly from its own kick (1003 against 637 nA at ss_cold, 2222 nA at ss_hot), and the tt bench found no operating point (trouble at clk) with either capacitor. Four units in the cascode bias without a capacitor still gave 33.78 and 28.66 nA. The cascode was therefore taken out again. A cascode bias that is quiet without a capacitor, and a clamp for the op-amp output at the upper rail, are the next steps.

Clock generator and comparator
------------------------------

phib in phase with phi
   The transmission gate that forms phib tapped the wrong node, and the weak keeper inverters fought it (1.2 mA). The tap was moved.

Comparator dead zone
   The dead zone at iin was 110 mV wide because of body effect on the two feedback followers. The PMOS follower body is now tied to iin, and the gain devices are longer.

Comparator missed -1 uA after +20 uA
   With the step 8 ns before the strobe the comparator kept the old decision. The gate capacitance of the large followers, multiplied by the stage gain, slowed the input node. Smaller followers and a higher first-stage current fixed it at all four corners.

2x mirror and DAC
-----------------

Mirror gain error of 0.09 to 0.25 %
   The drain voltages of the diode and the output units differed by about 13 mV through cascode DIBL at a low unit Vds. Longer and wider cascodes with a higher cascode bias gave 0.04 to 0.10 % (by-hand DC sweep, 2026-12-21).

Mirror settling of 27 ns
   1.5 pF of mirror gate at the diode node and the capacitance at iin made the input regulation loop slow. Smaller units, a smaller compensation capacitor and a 20 uA amplifier tail gave 17 ns to 20 nA after a 40 uA step at ss_hot. This still takes most of the 16 ns acquisition window of the next S/H and is open.

Underdamped input loop
   The gain-bandwidth of the input regulation amplifier (85 to 125 MHz) sat above the common-gate pole, so the loop had 17 to 29 deg of margin at ss_hot with 100 fF of source capacitance. It rang at about 170 MHz with the S/H output, which overshot by about 7 uA and stretched S/H acquisition by 5 to 8 ns. A 9 x 9 um compensation capacitor with a 10 kOhm rppd zero resistor and twice the amplifier current (about 40 uA) give 50 to 74 deg at ss_hot and 52 to 62 deg at ff_cold with 200 fF (by-hand Tian probe, 2026-12-21). The input impedance at low frequency is unchanged (120 ohm worst). sh_acq at tt went from 21.99 ns to 14.79 ns.

Threshold cascodes on their own bias
   The comparator inputs swing by about 1 V and kick the cascode bias vbc by -260 and +110 mV. Moving the threshold-branch cascodes onto a separate bias helped settling in a step deck, but the gain bench read -18 % at tt, most likely because the lightly loaded new node took larger kicks and the threshold currents were wrong at the strobe. The change was reverted. vbc is still soft (1/5 um at 10 uA) and open.

Overrange below -30 uA
   With y = -40 uA the input device cuts off, because the 30 uA offset source cannot carry the node, and recovery to 20 nA takes 37 to 43 ns, longer than one phase. A clamp at iin, or an input offset of 40 uA or more at a cost in noise, is the next step. This is open.

Larger offset sources gave a slow residue error
   The input offset was raised to 55 uA, with the iout source at 90 uA and the threshold sources scaled, so that MPcg stays on down to -40 uA. In the first-stage sequence at ss_cold the segment-0 residue then sat 5.9 uA from its DC value (-13.1 against -19.0 uA at +18 uA of S/H output) and crept toward it at about 20 nA/ns, while every node of mirror2x agreed with its DC point within 0.05 mV. The same deck with the 30 uA offsets read -18.60 uA, equal to DC (by-hand first-stage decks, schematic, 2026-12-22). A stiffer vbpc (two 40/1 um diodes at 40 uA) cut its kicks from 25 mV to 1.3 mV but left the error, so vbpc was ruled out. The offsets stay at 30 uA, and the input still cuts off below about -27 uA at ss_cold. This is open.

Large mirror units slowed node d
   Units of 16/4 um read 0.25 % of gain sigma (by-hand run, 16 seeds, tt) against 0.98 % for 4/1 um. With the threshold sinks at 16/4 um too, the thresholds held (+4.60 and -5.10 uA at tt), but about 450 um2 of gate on node d slowed the residue past the window, and gain read -4.14 % at ss_cold and -21.3 % at ss_hot (trimmed run, schematic, 2026-12-22). The units are back at 4/1 um, and mirror_mm reads 1.15 % of gain sigma (tt, 30 samples, 2026-12-22), over the first-stage budget of 0.6 %. This is open.

Bit cell noise
   bit_noise reads 27.6 nA at tt, 25.4 nA at ss_cold, 29.3 nA at ss_hot and 26.7 nA at ff_cold (schematic, 2026-12-22), against a budget of 10 nA, and its per-source sums agree with the total. At ss_hot the iout source MPiout leads with 13 % of the output noise power, then MPcg with 11 %, then MN1, MNiouta and MNioutb with 9 % each. A 55 uA input offset would raise the total to about 42 nA. This is open.

DAC layout
   The first extraction of the drawn dac found no rppd and left vbp and ibias unmatched (signoff extract signoff/dac_core.toml, 2026-12-22). Magic writes no EXTBlock (111/0) over rppd, and without it the resistor is no device. layout/extblock.py adds the layer over the resistor body and its heads after Magic has written the GDS. A first version covered only the heads, and the extraction then found two 0.43 x 0.25 um rppd shorted at the heads.
   The kit's DRC deck reported NW.e1 six times at the three ntap strips, which came within 0.5 um of the NWell edge where 0.62 um is needed inside ThickGateOx. The strips now end 0.7 um inside the well. Magic's DRC found M1.d on the unused bottom gate contact of each 4/0.45 switch, which is no longer drawn.
   With every bus across the whole 185 um cell, the extracted slo and shi carried 46 fF and xlo and xhi 113 fF, against 5 and 10 fF estimated in the schematic. Each bus now ends at its last tie, and the figures are 16.4 fF on slo, 15.9 fF on shi, 12.0 fF on iout, 13.6 fF on dump and 54 to 56 fF on xlo, xhi and xref (signoff extract, 2026-12-22).

DAC gate line slow at power-up
   The unit current came within 20 nA of its operating point only at 2.62 to 3.75 us after a 10 ns supply ramp (powerup, all corners, extracted dac, 2026-12-23). The reference was two 10/22 um quarters at 10 uA, whose gm of 21 uS at tt drove the gate capacitance of all ten quarters (0.74 pF each), a time constant of 0.35 us at tt and 0.42 us at ss_hot (vbp in by-hand copies of the powerup deck). Rcas adds no impedance, because it carries the fixed sink current. The reference is now four quarters at 20 uA, a whole unit at the units' current density (rows D R A B B A R D and D R B A A B R D), fed by a 20 uA output of bias_gen. A second cascode MPrefd keeps the reference cascodes at the units' density, because with one cascode at 20 uA dac_error read 0.041 % at tt on the schematic. Rcas is 45 um. The tail is now about 0.2 us at tt and 0.26 us at ss_hot. The DAC benches compare each unit with the reference current itself, and the planted layout faults follow the new array. dac_core signs off with DRC clean and LVS matched, dac_mm reads 0.0645 % of sigma (tt, 50 samples) against 0.0618 % before, and the unit current is 20.047 uA at tt and 17.179 uA at ss_hot (2026-12-23). A by-hand .noise of the unit current at ss_hot reads 16.23 nA from 1 kHz to 115 MHz against 15.15 nA before. The rise is the noise of bias_gen's constant-gm loop (M2, M1, M10) through the faster gate lines, and the units' own devices are unchanged.

Input offset of 60 uA
   The input offset source now carries 60 uA (six units of the 8/2 um reference), the iout source 100 uA, and the threshold sources 130 and 110 uA. bias_gen delivers 8.6 to 8.7 uA at the ss corners, so 30 uA became about 26 uA there and MPcg cut off below -28 uA at ss_cold (by-hand DC sweep of mirror2x, 2026-12-22). At 60 uA the same sweep is linear from -48 to +48 uA with a slope of -2.002.
   Scaling the rppd lengths by the unit count alone moved the lower threshold from +4.01 to +3.28 uA at the S/H output (by-hand DC sweep, ss_cold), because the rppd heads (rzspec/w, about 70 Ohm each) matter more in the short resistors. Each length is now 77 um over the unit count less 0.2 um, and the thresholds read +4.20 and -4.45 uA against +4.37 uA of ideal at this bias. The recovery bench places them at -4.344 to -4.250 and 4.250 to 4.344 uA at the S/H1 input at ss_cold, and at -4.812 to -4.719 and 5.094 to 5.188 uA at tt.
   mirror_loop reads 79.9 deg at tt, 81.4 deg at ss_cold, 83.5 deg at ss_hot and 75.3 deg at ff_cold (schematic, 2026-12-22). gain_trimmed reads -0.0651 % at tt, +0.171 % at ss_cold, -0.2877 % at ss_hot and -0.030 % at ff_cold with the committed code (gain, 2026-12-22), against -0.0757 % (trim bench), +0.2244 %, -0.1883 % and -0.1157 % before. ss_hot keeps 0.012 % of margin. At ss_hot MPcg has 0.21 V across it at +20 uA (d at 1.297 V, iin at 1.506 V, by-hand DC sweep before the resistor correction) and runs in triode, because the diode now carries 71.6 uA there. The slow residue error of the entry "Larger offset sources gave a slow residue error" did not return on the decks that start decided.
   bit_noise rises from 27.6 to 34.0 nA at tt and from 29.3 to 34.9 nA at ss_hot (schematic, 2026-12-22), against the budget of 10 nA. At ss_hot MPiout leads with 17.5 % of the output noise power, then MPcg with 10.5 %, MN1 with 9.2 % and MNiouta, MNioutb with 7.7 % each (ranking from the run before the resistor correction, which read 34.88 nA). mirror_mm reads 0.722 % of gain sigma (tt, 30 samples, 2026-12-22) against 1.15 % with 30 uA, because the units now run at 60 uA and a larger overdrive.

Large mirror units on the decided decks
   Units of 16/4 um for MN1, MNiouta, MNioutb and the four threshold sinks, with the 60 uA offsets, read gain_trimmed at -0.085 % at ss_cold and -1.426 % at ss_hot with the committed code (by-hand copies of the gain deck, schematic mirror2x with the drawn sh_core and dac, 2026-12-22), against -4.14 % and -21.3 % on the decks that started metastable. ss_hot still misses 0.3 %, so the units stay at 4/1 um. mirror_mm was not run with these units.

Sample-and-hold
---------------

Bias start-up deadlock
   The nb branch was cascoded from pbc, which allowed a state with zero current. nb is now fed from an uncascoded source.

Too many poles in the I-V converter loop
   Two resistive gain stages and the followers left about 30 deg of phase margin. They were replaced by one weak-inversion stage with cascodes and a Miller capacitor from x to g7.

Slow recovery after overload
   Node x charged by 0.2 V during the three-times-full-scale overload of sh_acq and needed more than 10 ns to return. The input is now steered into a class-AB clamp at vdda/2 during hold, so the overload never reaches the converter.

Slow bias nodes
   The reference was kicked by the clamp, and the pcas and nmc gates by the signal swing. The reference is now separate and filtered, and the bias nodes are decoupled.

Slow output tail
   The output PMOS mirror carried about 1.8 pF of gate capacitance. It was resized.

Trim steps off their weights
   Narrow-width effect made the trim units unequal. Every bit is now built from equal-width fingers.

Weak PMOS half of the switches at ss_cold
   Body effect weakened the PMOS half of each transmission gate at 3.0 V. Its well is now tied to the hold side.

Dynamic nonlinearity
   Static linearity in track is 2.4 nA, but at 1 MHz the current that charges node x follows the nonlinear drain voltage of the pair, so the residual grows as (f/f_u) times the pair's nonlinearity. Raising Ie from 15 to 25 uA at the same gm halved it (0.14 % to 0.07 % in a stand-alone deck). The compensation needed for 60 deg of margin brought it back, and the first cut read 0.1197 % at tt, 0.1441 % at ss_cold, 0.207 % at ss_hot and 0.0687 % at ff_cold in sh_lin (2026-12-21).
   Most of the dynamic error was current through the Miller capacitor from x to g7, which follows the nonlinear pair voltage. The hold capacitors now have their own followers (M11, M12 with sinks MS11, MS12), so M9 and M10 drive only the pair gates and the Miller capacitor. With the load off the loop, CX went from 40 x 40 um to 32 x 32 um and CC from 18 x 18 um to 13 x 13 um at the same phase margin. Both follower pairs are identical, because unequal followers cost 0.8 % of gain in a trial. The second version reads 0.0477 % at tt, 0.0552 % at ss_cold, 0.0874 % at ss_hot and 0.0233 % at ff_cold (sh_lin, schematic, 2026-12-21).

More pair current made linearity worse
   With the pair at 30 and 35 uA instead of 25 uA, a stand-alone tracking deck read 0.105 % and 0.65 % against 0.086 %. At +-1.1 of full scale the output mirror cascode MPC2 almost shut off and MM5 and MM7 lost their headroom. The pair stays at 25 uA.

Scratch decks fed with an ideal 10 uA
   Decks with an ideal bias disagreed with the benches, because bias_gen delivers 8.60 uA at ss_hot, 8.74 uA at ss_cold and 12.03 uA at ff_cold. The scratch decks were set to those currents, which explained the low phase margin at ff_cold.

Noise, attempts 1 and 2
   The rankings in this entry were read from the device-level entries of the integrated noise listing, which for the PSP MOS and the r3_cmc resistors carry the input-referred value of one of the device's own sources. They are wrong, and attempt 3 below ranks by per-source sums instead. The totals stand.
   The first cut read 105.3 nA at tt, 94.8 nA at ss_cold, 78.8 nA at ss_hot and 139.0 nA at ff_cold (schematic, trim code 0, 2026-12-21), against the 15 nA row and the plan's estimate of 20 to 27 nA. The frozen part dominates (92 nA at ss_cold). Its main contributors in .noise are the loop amplifier pair, its helper current sources, its tail and its load resistor. Above the loop crossover and up to about 300 MHz the amplifier's gain of about 11 carries their noise onto the hold nodes, so the plan's assumption of kT/C noise times gm does not hold for this topology. The output part (24 nA at ss_cold) comes mostly from the 5 kOhm folded-cascode degeneration and from M1 and M2. Every switch that is on, and every rppd and rsil resistor, gives positive noise in .noise.
   The second version (separate hold-capacitor followers) reads 95.3 nA at tt, 84.8 nA at ss_cold, 71.0 nA at ss_hot and 128.0 nA at ff_cold (sh_noise, schematic, 2026-12-21). The frozen part is 65 to 120 nA and the output part 28 to 44 nA. On the hold nodes the sampling switches (MTN1, MTN2, MTP1, MTP2) now lead at tt and the ss corners, then the loop pair MB21 and MB22. At ff_cold the loop pair leads. In hold the folding-sink degeneration RF1 and RF2, M1 and M2, and RP1 and RP2 lead.

Ringing with the bit cell input
   The regulated common-gate input of mirror2x is underdamped with the S/H output capacitance (about 100 fF with wiring). The pair rings at about 170 MHz, the S/H output overshoots by about 7 uA, and acquisition grows by 5 to 8 ns. With an ideal load an earlier version acquired in 14 ns at ss_cold, while sh_acq with bit cell 1 as load reads 20.75 to 22 ns.

Noise, attempt 3
   Node x now carries only its devices, its wiring and the Miller capacitor. CX (32 x 32 um) was removed and CC went from 13 x 13 um to 7 x 7 um. The loop amplifier pair MB21, MB22 went from 100/0.5 um in weak inversion to 8/1 um in strong inversion, the helper sources MH1 and MH2 were removed, and RB1 and RB2 (17.9 um of rppd) carry the whole amplifier current. sh_noise reads 55.9 nA at tt, 50.4 nA at ss_cold, 44.3 nA at ss_hot and 71.2 nA at ff_cold (schematic, 2026-12-22), against 95.3, 84.8, 71.0 and 128.0 nA for the first cut.
   In the track listing the per-source sums match the listed total within 0.01 % at every corner. The converter NMOS mirror (MM5, MM7 and cascodes) makes 26 to 33 % of the power, the loop amplifier pair with its tail and cascodes 29 to 39 %, RB1 and RB2 13 to 15 %, the pair M5, M7 11 to 14 % and the followers with their sinks 7 to 9 %. In the hold listing M1 and M2 make 39 to 53 %, the output mirror with RP1, RP2 25 to 32 % and the folding sinks with RF1, RF2 18 to 23 %, and flicker sources 56 to 65 % of the power.
   The floor for these sizes (output pair of 78 to 120 uS, 1 pF hold capacitors, gamma 0.7 to 1) is 18 to 20 nA at ss_hot and 26 to 31 nA at ff_cold, so the figure sits 2.3 to 2.5 times above it. Two trials at ss_hot were not kept. Degenerating MM5 and MM7 with 20 kOhm of rppd cut the frozen part to 31.6 nA, but at +20 uA the loop gain collapsed (unity at 6.8 MHz). Four times the gate area in M1, M2, M5, M7, MP1 and MP2 moved the output part only from 27.9 to 24.8 nA, slowed the track band to 35 MHz and left 50 deg of hold margin.

Hold-phase margin without CX
   Without CX, node x also lost the input node's capacitance in hold, and the hold case of sh_loop read 58.1 deg at tt and 48.6 deg at ff_cold. CXH (8.5 x 8.5 um) is now switched onto x in hold by MHN and MHP, in place of the input node, and sh_loop reads 73.7, 74.3, 78.6 and 67.9 deg (schematic, 2026-12-22).

Acquisition after an overload into track
   sh_acq now takes its final value from a 200 ns track phase of the same input, and the overload of three times full scale lasts through hold and into track until the DAC of bit cell 1 has switched, which the same run measures (1.7 to 2.6 ns after the hold edge). No corner then settles within its phase: ss_hot reads 23.2 ns, the length of the phase (schematic, 2026-12-22). The first-cut S/H in a copy of the same bench reads 23.2 ns as well, so the miss comes from the corrected bench and not from attempt 3. At ss_hot the output swings to -28 uA and recovers with a time constant of about 3.2 ns (15.3 uA at 425.3 ns and 19.3 uA at 431.7 ns, against a final 19.93 uA), which matches the track bandwidth of 37 to 54 MHz at the slow corners. With a low-impedance load in place of bit cell 1 the excursion grew to -35 uA, so the slow part belongs to the S/H. Settling within 15 ns needs about twice the track bandwidth, which raises the noise again (the trade-off of the noise band).

Acquisition, attempt 4
   Before this change sh_acq read 23.214 ns at ss_hot and 23.536 ns at tt, the length of the judged track phase (drawn sh_core, 2026-12-22). The ss_hot waveform was read sample by sample in a by-hand copy of the bench that also saves the core nodes (extracted core, 2026-12-22). During the overload the loop amplifier is steered fully (b1 minus b2 reaches 0.69 V against 0.31 V at full scale), x rises 0.28 V above its hold value, and h1 minus h2 reaches +0.43 V against a final -0.26 V. The overload ends 3.6 ns into track, but the output keeps falling for another 4 ns to -26.4 uA, because x must first come back at the saturated pair current. From 420 ns on nothing slews, and the error decays with two time constants in series. The first is the loop. x moves by 6.2 mV for each microampere of input, so the loop amplifier gain from x to b1 minus b2 is only 2.5, and x and g5 minus g7 settle with a time constant of 3.3 to 3.5 ns, which matches the track crossover of 38 to 45 MHz in sh_loop at ss_hot. The second is the hold path outside the loop. At 426.4 ns the follower M11 drops 5.9 mV and the switch 1.8 mV while h1 moves at 3.9 mV/ns, which gives 1.4 kOhm and 0.44 kOhm in front of about 1 pF, a time constant of 2.0 ns. The bias lines are not involved. With the faster loop below, ideal sources on pcas alone, and on every S/H bias line, moved the error at 20 ns by less than 0.07 uA (by-hand deck).
   The bit cell input adds a third part. The node between the S/H output and bit cell 1 (the regulated input of mirror2x) rises by 188 mV while the output swings back from -26 uA, relaxes with a time constant of 2 to 3.5 ns, and the charging current of its capacitance passes the ammeter of the bench. Holding that node at its operating voltage with an ideal source separates the two. With mirror2x at a 24 um input source, the output error at 20 ns was -1.853 uA with the ideal source and -1.501 uA with bit cell 1 at ss_hot, and -0.305 against +0.221 uA at ss_cold (by-hand decks, extracted core). With the 48 um input source now in mirror2x, the bit cell part at ss_hot fell to about +0.17 uA, and the S/H's own settling sets the figure again.
   MB21 and MB22 went from 8/1 um to 32/0.5 um, which doubles the amplifier gain at the same current, and CC from 7 x 7 um to 10 x 10 um. The larger CC adds phase through its feedforward from x to g7 around the amplifier, so the worst margin over the corners rose from 63.8 deg to 67.98 deg although the crossover doubled. The layout rows were updated, DRC is clean and LVS matches (signoff run of signoff/sh_core.toml, drc and lvs, 2026-12-22).

   ==============================================  ========  ========  ========  ========
   Figure (extracted sh_core, 2026-12-22)          tt        ss_cold   ss_hot    ff_cold
   ==============================================  ========  ========  ========  ========
   sh_loop.phase_margin_deg                        75.57     75.83     82.25     67.98
   sh_loop crossover in track, MHz                 126-137   131-144   86-98     175-184
   sh_acq.acquisition_ns                           23.597    23.363    23.216    23.859
   settled to 20 nA, ns after the track edge       19.69     20.41     no        14.49
   error 0.5 ns before the hold edge, nA           10.7      2.5       158       18.8
   sh_lin.deviation_pct                            0.0524    0.0568    0.0616    0.0538
   ==============================================  ========  ========  ========  ========

   The row reads the phase length at every corner although tt, ss_cold and ff_cold settle within about 20 ns. The last 0.15 to 0.3 ns before phi2 crosses half its swing belong to the hold edge. At tt phi2 first rises by 58 mV above vdda, the output moves by -39 nA, and then by +37 nA as phi2 falls, so every sample there is outside 20 nA. Before this change tt was 38 nA off even 0.5 ns before the hold edge (sh_acq, tt, 2026-12-22). At ss_hot the output is still 158 nA off, against 901 nA before, and the hold-path time constant of 2.0 ns is now the slow part. At ff_cold the output sits 18.8 nA below the final value of the long phase from 15 ns on.
   sh_noise reads 65.61 nA at tt and 51.07 nA at ss_hot, against 57.01 and 45.14 nA before (schematic, 2026-12-22), because the track band that sets the noise band rose from 57.3 to 76.4 MHz at tt and from 39.0 to 51.8 MHz at ss_hot. sh_core_static reads 0.01884 % at tt, 0.02446 % at ss_cold, 0.01276 % at ss_hot and 0.04142 % at ff_cold (extracted sh_core, 2026-12-22).
   Three other steps were tried in by-hand decks and not kept. Twice the current in M11, M12 and their sinks, at the same current density as M9 and M10, with the sampling switches at twice their width, halved the hold-path resistance and brought ss_hot to -8 nA at 20 ns and ss_cold to +33 nA. It left 58 deg at ff_cold on the coarse grid of the by-hand loop deck, which read 5 deg below sh_loop for the kept version, and with CC at 12 x 12 um ss_hot fell back to -444 nA at 20 ns. It costs about 0.3 mA and is the next step to try. Wider hold followers at the same current let the loop's overshoot through and read +0.22 to +0.35 uA at 20 ns at ss_hot (24 um mirror input source). An ideal clamp of b1 minus b2 at 0.45 V read -1.900 uA at 20 ns at ss_hot with the earlier sizes, worse than without it, because the pair then drives x back with less current.

Hold edge inside the judged window
   With the faster loop sh_acq still read the length of the phase at every corner. At tt the output sat 10.7 nA from its final value from 427.5 ns on, and moved by -39 nA and then +37 nA only from 431.16 ns, where phi2 began its hold edge with an overshoot of 58 mV above vdda (sh_acq, tt, extracted sh_core, 2026-12-22). The window of the measure ended where phi2 crossed half the supply, 0.2 to 0.3 ns after the kick began, so every corner read as not settled. The kick of the hold edge into the hold nodes is the hold step, which the static and linearity rows judge, and not acquisition. The judged window now ends at the last point before phi2 leaves a band of 0.1 % about its track level, which is the start of the edge. sh_acq then reads 19.70 ns at tt, 20.44 ns at ss_cold, 22.81 ns at ss_hot and 23.67 ns at ff_cold (extracted sh_core, mirror2x with 60 uA offsets, 2026-12-22). At ff_cold the output sits 18.6 nA from its final value through the last 2 ns and crosses 20 nA as the edge begins, and at ss_hot it is 158 nA off at the edge, so the row stays open at three corners. tests/sh.test holds a kicked edge that is left out and a creeping tail that still reads as not settled.

Acquisition, attempt 5
   Before this change sh_acq read 19.70 ns at tt, 20.44 ns at ss_cold, 22.812 ns at ss_hot and 23.674 ns at ff_cold (extracted sh_core, 2026-12-22), and sh_lin read 0.0524, 0.0568, 0.0616 and 0.0538 %. At ff_cold the waveform of that run was read sample by sample. The error came within 1.75 nA of the final value 15.7 ns after the track edge (423.1 ns), then drifted away to -18.85 nA at 429.1 ns and moved back by only 0.3 nA over the last 1.6 ns before the hold edge. The final value itself is sound, because the long track phase is flat to 0.24 nA over its last 20 ns. So the error is a slow tail and not an offset between the short and the long phase.
   A by-hand copy of the bench that also saves the core and bias nodes (ff_cold, extracted core, 2026-12-22) showed where the tail comes from. While the +3 FS overload sits on the clamp at cx in the hold phase, the clamp diodes MDN1 and MDP2 pull vdiv up by about 4 mV, and in the following track phase vdiv sits 1.25 mV low. vref follows through RF and CF and relaxes with a time constant of about 20 ns. It was 0.93 mV above its long-phase value at 420 ns and 0.585 mV above it at 430 ns, and x follows vref through the loop. Ideal sources in the same deck gave the following error 23 ns after the track edge, 0.67 ns before the hold edge.

   ===============================================  ==========
   Source held at its long-phase value (ff_cold)    Error, nA
   ===============================================  ==========
   none                                             -18.6
   vref                                             +3.8
   vdiv                                             +4.9
   nf, nfc and pmc                                  -16.9
   pcas                                             -18.1
   nb                                               -22.6
   ===============================================  ==========

   The level of vref does not matter. In an operating point at ff_cold with -20 uA in track, vref 1 mV higher moved the output by 0.15 nA. The tail is the slope, because x must follow vref down at about 0.03 mV/ns, and the converter supplies the current that moves the capacitance on x and on the input node.
   vref now has a divider of its own in sh_bias (RD3, RD4 and CD2, the same sizes as RD1, RD2 and CD), and RF filters that divider. vdiv feeds only the clamp. The second divider draws 14 uA at ss_hot and 21 uA at ff_cold more from vdda (operating point of sh_acq, 2026-12-22). sh_core is unchanged.

   ==============================================  ========  ========  ========  ========
   Figure (extracted sh_core, 2026-12-22)          tt        ss_cold   ss_hot    ff_cold
   ==============================================  ========  ========  ========  ========
   sh_acq.acquisition_ns, before                   19.70     20.44     22.812    23.674
   sh_acq.acquisition_ns                           18.401    19.896    22.812    16.547
   sh_loop.phase_margin_deg                        75.58     75.83     82.26     67.98
   sh_lin.deviation_pct                            0.0503    0.0555    0.0596    0.0525
   sh_noise.input_na                               66.13     58.10     51.34     86.60
   sh_noise track band (f_3db), MHz                78.35     72.59     52.41     117.56
   sh_core_static.deviation_pct (schematic)        0.01855   0.02448   0.01242   0.04106
   ==============================================  ========  ========  ========  ========

   The row is met at tt, ss_cold and ff_cold and still misses at ss_hot. sh_noise is unchanged against 66.14, 58.10, 51.35 and 86.61 nA before (same bench and netlist, 2026-12-22).
   With the vref tail gone, a second tail of the opposite sign is left at tt and ss_cold. It comes from the input of bit cell 1. The node between the S/H output and the bit cell rises by about 60 mV while the output swings back from the overload, and then relaxes with a time constant of 1.9 ns at tt and 2.6 ns at ss_cold (by-hand decks, extracted core). The current that charges the capacitance on the S/H side of the bench's ammeter passes through the ammeter. An ac run of a by-hand deck with that node driven (ss_cold, 50 to 150 MHz) gave 57 fF on the S/H side, of which 20 fF is the wire of the bench, and the S/H output resistance is 60 MOhm, so the slope and not the level counts. At ss_cold the error crosses zero at 428.7 ns and climbs again to +18.25 nA just before the hold edge (sh_acq, ss_cold, 2026-12-22), so that corner is met with little room.
   The next step named in attempt 4 was built and measured on the drawn core and not kept. M11 and M12 went to 32/0.45 um (ng=8) with MS11 and MS12 at 330/1 um (ng=30), and MTN1, MTN2 to 20 um (ng=2) and MTP1, MTP2 to 40 um (ng=2). On the extracted core the worst margin fell to 58.57 deg at ff_cold, because b1 and b2 carry the larger follower gates and the longer rows added wiring (b2 went from 26.4 to 34.7 fF). Drawing MB21C and MB22C with b1 and b2 on their inner diffusion, and MFC1, MFC2, MPC1 and MPC2 with iout and pm inside, gave 59.57 deg, and CC at 10.5 x 10.5 um gave 62.72 deg (DRC clean, LVS matched). The capacitance on the S/H side of the ammeter fell from 57 to 47 fF (bench wire included). Its figures are below (extracted trial core, 2026-12-22).

   ==============================================  ========  ========  ========  ========
   Trial with doubled hold path                    tt        ss_cold   ss_hot    ff_cold
   ==============================================  ========  ========  ========  ========
   sh_acq.acquisition_ns                           17.973    22.488    21.484    14.916
   sh_loop.phase_margin_deg                        71.24     70.33     79.17     62.72
   sh_noise.input_na                               82.09     73.08     62.74     108.81
   sh_noise track band (f_3db), MHz                105.34    98.54     68.26     167.20
   ==============================================  ========  ========  ========  ========

   The trial gains 1.3 ns at ss_hot and still misses there. It loses ss_cold, where the smaller negative tail of the faster hold path no longer offsets the bit cell tail, and it widens the track band by 30 to 42 %, which raises sh_noise by 22 to 26 %. It also draws 0.20 mA more at ss_hot and 0.34 mA more at ff_cold. A by-hand deck with the trial sizes at ss_hot separates the parts. With the bit cell input held at its operating voltage by an ideal source, the S/H's own error is -163 nA at 20 ns and -60 nA at 22 ns and decays with a time constant of 2 ns. At 430 ns g5 minus g7 is still 0.30 mV from its final value and h1 minus h2 lags by a further 0.19 mV, so the loop and not the hold path then sets the figure. The loop crosses over at 86 to 98 MHz at ss_hot against 175 to 184 MHz at ff_cold, where the margin is the limit.
   The floor at ss_hot is therefore the loop crossover at ss_hot for the margin at ff_cold. A faster hold path alone does not reach 20 ns there and costs noise at every corner. Reaching it needs a crossover that moves less over the corners, for example a bias that holds the gm of the loop more nearly constant (bias_gen delivers 8.60 uA at ss_hot and 12.03 uA at ff_cold). Attempt 6 tried that on the loop amplifier.

Acquisition, attempt 6
   The nb line of sh_core biases the loop amplifier tail MBT and the four follower sinks MS9 to MS12 together. In an operating point of a by-hand copy of sh_loop (extracted sh_core, 2026-12-22) its diode MN1 carries 10.18 uA at tt, 8.86 uA at ss_cold, 8.71 uA at ss_hot and 12.22 uA at ff_cold, and the amplifier gain gm times RB reads 7.6, 8.0, 6.6 and 8.6. A constant-gm cell on rppd would hold that gain nearly constant, so the estimate fed the nb pin of sh_core from an ideal current into a 22/2 um diode of its own, while the rest of sh_bias stayed on its own nb. The currents follow a beta multiplier simulated alone at each corner (22/2 um diode, four times that device over 15.6 um of rppd, 20/2 um PMOS mirror), which gives 9.58, 7.52, 9.50 and 10.16 uA. Scaled to today's current at tt this is 10.18, 7.99, 10.10 and 10.80 uA (10.78 uA in the ff_cold loop run). The same cell in strong inversion (4/2 um) raises ss_hot against tt by only 4 % more and lowers ss_cold by 3 % more.

   ==============================================  ========  ========  ========  ========
   Figure (by-hand copies, extracted sh_core)      tt        ss_cold   ss_hot    ff_cold
   ==============================================  ========  ========  ========  ========
   sh_loop.phase_margin_deg, today                 75.58     75.83     82.26     67.98
   sh_loop.phase_margin_deg, constant gm           75.62     75.89     82.69     68.34
   sh_loop crossover in track, today, MHz          126-137   131-144   86-98     175-184
   sh_loop crossover in track, constant gm, MHz    126-137   122-136   94-107    164-173
   sh_acq.acquisition_ns, today                    18.401    19.896    22.812    16.547
   sh_acq.acquisition_ns, constant gm              18.328    20.908    22.448    15.891
   ==============================================  ========  ========  ========  ========

   The constant-gm law gains 0.36 ns at ss_hot and loses ss_cold, so the cell was not built and sh_bias is unchanged. At ss_cold the bench is met only near today's current, because 7.99 uA reads 20.908 ns and 10 uA reads 23.087 ns, where the output overshoots to +30 nA (by-hand copies of sh_acq, ss_cold, 2026-12-22).
   The phase margin at ff_cold does not limit this lever. It reads 68.34, 67.98 and 67.92 deg at 10.78, 12.22 and 14 uA (by-hand copies of sh_loop, ff_cold). The limit is the headroom of the amplifier cascodes at 3.0 V. In the operating point at ss_hot, MB21C has 0.623, 0.495, 0.458, 0.358 and 0.268 V across it at 8.71, 11.25, 12, 14 and 16 uA, against a saturation voltage of 0.197 to 0.236 V, and b1 minus b2 swings by about 0.3 V at full scale. The hold nodes move down with the larger drop across RB1 and RB2 (g5 from 1.371 to 1.209 V at 11.25 uA).
   A sweep of the nb current at ss_hot gives the floor of this lever. The error is read 20.0 ns after the track edge (428.5 ns), once with bit cell 1 as the load and once with the bit cell input held at its long-phase voltage of 1.50673 V by an ideal source (by-hand copies of sh_acq, ss_hot, extracted sh_core, 2026-12-22).

   ===========  ===============  ======================  =========================
   nb, uA       acquisition_ns   error at 20 ns, nA      error, input held, nA
   ===========  ===============  ======================  =========================
   8.71         22.812           -351                    -529
   10.10        22.448           -188                    -366
   10.50        22.044           -156
   11.00        21.600           -122                    -299
   11.25        21.404           -108
   11.50        22.812           -95
   12.00        22.812           -75                     -254
   13.00        22.812           -54
   ===========  ===============  ======================  =========================

   From 11.5 uA on the output crosses zero near 430 ns and leaves the band at +20 nA before the hold edge, so the best figure is 21.404 ns at 11.25 uA. The two columns differ by the bit cell tail. At 12 uA the bit cell input sits 13.5 mV above its final value at 428 ns and relaxes with a time constant of about 3.5 ns, and the difference between the two runs is +178 nA at 428.5 ns and +90 nA at 431.2 ns, which gives about 55 fF on the S/H side of the ammeter. With the input held, the S/H's own error at 20 ns is still -254 nA at 12 uA and decays with about 2.0 ns.
   No law for the nb current reaches 20 ns at ss_hot. At every current of the sweep the output still moves by at least 89 nA between 428.5 ns and the hold edge, more than the 40 nA width of the band. The bit cell part alone moves by about 90 nA over the last 2.8 ns of the window, so the S/H can meet the row there only while its own tail happens to cancel that drift. Attempt 7 shows that the bit cell tail has the opposite sign to the S/H's own tail, so the row first needs a shorter S/H tail. Without the 20 fF of the bench wire the S/H side would still carry about 120 nA at 428.5 ns.

Acquisition, attempt 7
   A by-hand copy of sh_acq at ss_hot that also saves the mirror2x nodes was read from 416 ns to the hold edge (extracted sh_core, schematic mirror2x, 2026-12-22). It reads 22.812 ns like the bench. At 428.5 ns, 20 ns after the track edge, the bit cell input sits 13.2 mV above its long-phase value of 1.50673 V, the amplifier output h 18.4 mV above its own, and the top plate of Cc 31.3 mV. From 428 to 431 ns they relax with time constants of 3.9, 3.3 and 3.6 ns. Nothing slews. The bit cell input swings by -90 and +60 mV about its final value, well inside the linear range of the amplifier pair at 0.31 V of overdrive, and h stays between 0.48 and 0.70 V. d is within 3 mV of its final value from 426 ns on while vbc is still 45 mV low, so the mirror diode does not set the tail.
   The tail is the input loop at the level where the row is judged. With S/H1 delivering +20 uA, MPcg carries 71.4 uA with 0.207 V across it against a saturation voltage of 0.302 V, because d sits at 1.30 V. It runs in triode (gm 272 uS, gds 135 uS, operating point of a by-hand copy of mirror_loop at ss_hot), so only about two thirds of a step at its gate reaches the input. The loop gain is 23.5 at low frequency and crosses unity at 55.5 MHz at this level (mirror_loop_-20u, ss_hot, 2026-12-22), against 96.7 and 105.2 MHz at the other two levels. Cc integrates the amplifier current, and the closed loop at this level has a time constant of at least 1/(2 pi 55.5 MHz) = 2.9 ns, close to the 3.3 to 3.9 ns that were read. Cc at 6.4 x 6.4 um in place of 9 x 9 um shortened the relaxation to 2.4 ns and left the input 3.9 mV high at 428.5 ns, which confirms the cause. MPcg at 40 um (ng=2) left it 8.9 mV high.
   A faster input loop does not help the row, because the bit cell tail has the opposite sign to the S/H's own tail and partly cancels it. The S/H's own output was read with an ideal source holding the bit cell input at 1.50673 V in place of bit cell 1 (by-hand copies of sh_acq, extracted sh_core, 2026-12-22). These runs cannot use the post script of the bench, because no dac switches, so their settling time was read with the same judged window and 20 nA band, a reading that gives the bench figures within 0.02 ns on the unmodified runs. At ss_hot the own error is -531 nA at 428.5 ns and -175 nA 0.1 ns before the hold edge, with a time constant of 2.4 ns. With the input held at 1.45 or 1.55 V instead it moves by less than 0.3 nA.

   ==================================================  ========  ========  ========  ========
   Figure (sh_acq, extracted sh_core, 2026-12-22)      tt        ss_cold   ss_hot    ff_cold
   ==================================================  ========  ========  ========  ========
   acquisition_ns, mirror2x as committed               18.401    19.896    22.812    16.547
   acquisition_ns, bit cell input held ideal           20.14     22.26     no        15.34
   acquisition_ns, Cc 6.4 x 6.4 um                     20.009    22.023    22.812    15.158
   error 20 ns after the track edge, committed, nA     5.3       -16.5     -360.0    8.8
   same, bit cell input held ideal, nA                 -22.9     -98.5     -539.9    6.2
   same, Cc 6.4 x 6.4 um, nA                           -20.2     -85.0     -461.9    6.1
   error 0.1 ns before the hold edge, committed, nA    10.1      19.5      -76.3     7.4
   same, bit cell input held ideal, nA                 3.8       -7.9      -175.3    8.9
   same, Cc 6.4 x 6.4 um, nA                           3.8       -6.6      -142.0    7.2
   ==================================================  ========  ========  ========  ========

   "no" means not settled before the hold edge (22.80 ns, the length of the phase). The committed figures at ss_hot come from the bench itself and the others from by-hand copies of its deck at each corner, read by its post script except for the held input. mirror_loop.phase_margin_deg reads 52.23 deg at ff_cold with Cc at 6.4 x 6.4 um (by-hand copy of mirror_loop, 2026-12-22), against 75.29 deg today.
   20 ns into track the bit cell tail adds about +180 nA at ss_hot, +82 nA at ss_cold and +28 nA at tt, and tt and ss_cold meet the row only with it. A faster input loop removes most of that and loses tt and ss_cold, while ss_hot stays unsettled. mirror2x is therefore unchanged.
   The floor at ss_hot is the S/H's own tail, which is still 175 nA off at the hold edge with an ideal bit cell input. A bit cell could meet the row there only through a slope of the bit cell input that happens to cancel it, about -9.6 mV/ns at 428.5 ns and -3.1 mV/ns at the hold edge through the 55 fF on the S/H side of the ammeter, and such a cancellation would not hold over the corners. The row at ss_hot needs a shorter S/H tail first. Once the S/H settles within the band on its own, a faster input loop becomes useful, and then MPcg should be brought out of triode at ss_hot rather than the amplifier made faster, because the margin at ff_cold is the limit.

Drawn S/H core
   The first LVS run counted one cap_cmim, one NMOS and one PMOS more in the schematic than in the layout, because the schematic had gained the hold stand-in MHN, MHP and CXH. They were added to the rows, and LVS matched 58 devices and 17 ports once the estimated wire loads left the schematic (2026-12-22).
   With one tap column at the start of each well group, KLayout's deck reported NW.e1 and LU.a, LU.b (active more than 20 um from a tie) on the 30-finger tails and the 12- and 15-finger sinks. Every well group now sits in a closed tap ring with 0.7 um of NWell around it, and DRC is clean.
   With every net strapped on metal3 at the cell's left edge, the extraction gave 204 fF on x, 178 fF on g7 and 154 fF on each hold node, with 64 fF between h1 and h2 (tt, 2026-12-22), against estimates of 20, 15 and 10 fF. Metal4 risers at the middle of each net's ties, buses only as long as their ties, and rows ordered so that the converter loop and the hold path stay within three rows gave 74 fF on x, 56 and 63 fF on g5 and g7, and 45 and 47 fF on h1 and h2, with under 3 fF between the halves. CC has its bottom plate on g7, so g7 reads 35 fF to vssa against 25 fF on g5.
   Magic extracts every finger as a device of its own (294 against 47 in the schematic). sh_lin at tt took 26.5 minutes on that netlist against 14.9 minutes on the schematic, and after a change to mirror2x it stopped at the operating point ("timestep too small" at xbias.pd1), while the schematic converged. layout/lib/merge_fingers.tcl joins parallel fingers back into one device with ng, and the sign-off runs on that netlist through the extracted key, which LVS and pex check against the schematic. sh_acq reads 23.596 ns on it against 23.603 ns on the schematic, and sh_lin 0.0466 % at tt (2026-12-22).

Noise checks on the drawn core
   On the extracted core sh_noise gave no figure (sh_noise, tt, extracted sh_core, 2026-12-22). Its post found each closed switch and each poly resistor by its schematic instance name (xsh.xcore.xmtn1 and so on), and the netlist that Magic extracts and merge_fingers joins numbers its devices instead (X216 for MTN1). The track listing of that run held no entry under any schematic name of sh_core, while its sources added to the listed total.
   The post now reads the deck as it ran, with the cells it includes, and finds each device by its model and nets, such as the sg13_hv_nmos with gate track between h1 and s5. Either end of a channel or a resistor may come first, because the extraction swaps them. A device that no instance matches, one missing from the listing, or one whose sources add to zero still stops the post. The ranking names each device by its model and nodes, since the extracted names say nothing.
   On the extracted core sh_noise reads 56.94 nA at tt, 51.34 nA at ss_cold, 45.06 nA at ss_hot and 72.54 nA at ff_cold, with a track band of 60.0, 60.2, 40.1 and 90.3 MHz (sh_noise, extracted sh_core with schematic sh_bias, 2026-12-22). The schematic reads 57.01 nA at tt (57.3 MHz) on the same bench. The same switches and resistors give positive noise on both netlists, and at tt the twelve largest devices of each listing are the same on both, in the same order but for the two halves of a matched pair trading places. At every corner the loop amplifier pair MB21 and MB22 and the converter mirror MM5 and MM7 lead in track, followed by RB1, M5, M7 and RB2. In hold M1 and M2 lead, then MP1, MP2, RF1, RF2, RP1 and RP2.

First stage in the pipeline
---------------------------

Residue not settled at the slow corners
   The gain bench changes the input every sample and alternates between the outer segments, so both DAC units switch and the residue moves by up to 40 uA between samples. The first-stage gain error read -0.13 % at tt and +0.11 % at ff_cold with trim code +5, but -14.85 % at ss_cold and -13.80 % at ss_hot (gain, schematic, 2026-12-21). sh_acq passes at ss_cold (17.05 ns), so S/H1 has acquired. The residue out of mirror2x still moves when S/H2 samples it, because the mirror settles in about 20 ns at the slow corners, against about 7 ns that the pipeline leaves after the DAC switches. This is open. The whole-circuit ramp still converts correctly at every corner, because on a slow ramp the residue moves little between samples and the 1.5-bit redundancy absorbs the rest.

Whole-circuit operating point
   ngspice found no operating point for the whole 3-bit circuit at tt, and none with any option tried at ss_cold, although every block alone converges. With rshunt=1e12 the tt point converged through source stepping in 36 s, but not at ss_cold. The adc bench now starts from a 10 ns supply ramp with uic, as a power-up, and the ramp begins after 20 cycles, because the bias at ss_cold needs about 1.1 us. rshunt=1e12 stays in the options: it adds 1.6 pA at 1.6 V to each node, and it gives the hold nodes of an S/H in hold a DC path.

CPU time of the whole-circuit run
   At reltol=1e-4 the 2.7 us run advanced about 100 ns in 72 s at tt, so the whole run would have taken about 33 minutes. Most of the time went into device evaluation at 23 accepted points per nanosecond around the clock edges. The adc bench judges codes only, and decisions need about 1 uA in 20 uA, so its deck sets reltol=1e-3 and trtol=20, which cut the iterations by 2.8 times.
   The step limit of the deck's .tran (0.1 ns) then set most of the steps. The same deck took 20.5 minutes at tt with 0.1 ns and 13.4 minutes with 0.25 ns, with the same ramp and marker codes (adc, tt, drawn sh_core and dac, 2026-12-22), and 15.1 to 17.2 minutes at ss_cold, ss_hot and ff_cold with the same fault counts as the sign-off run of the same day (one late marker at ss_cold, none elsewhere). With 0.5 ns the run stopped at 1.14 us (timestep too small at clk), and with 1 ns at 62 ns (at rst_n), so the limit stays at 0.25 ns.
   With the faster S/H loop and code +8 the same deck stopped at 2.21 us at ss_hot, again with timestep too small at rst_n (sign-off run, 2026-12-22). The reset line was driven through 1 kOhm into gate loads alone. With 1 pF on it, as its wiring would give, the run at ss_hot reads faults = 0 (adc, ss_hot, 2026-12-22).

Trim law broken in the pipeline
   The trim bench at tt (2026-12-21, committed code +5 at the time) read a first-stage gain error of -0.134 % at code +5, +0.054 % at +6, -17.23 % at +4, -12.37 % at -16 and +1.72 % at +15. Codes +5, +6 and +15 follow the square-root law (about 0.19 % a code), while +4 and -16 fall by 12 to 17 %, the same size as the misses of the gain bench at ss_cold and ss_hot. One mechanism is likely behind all of them: a residue that recovers slowly after a large step, for example when the S/H1 output overshoots below -30 uA and cuts off the mirror2x input, which then needs 37 to 43 ns. This is inferred, not proven, and is open. The committed code is +6, the best one found at tt.

Residue off by up to 17 % after a metastable start
   The entries above blamed the settling of mirror2x, and a run with ammeters showed otherwise. The operating point of the first-stage decks could leave a comparator latch metastable (q and qb at 1.28 V, lo and lob both at 2.69 V at ss_hot). That opens both switches of a DAC unit, so the unit carries no current and its mirror drain rises to vdda. At the first decision the drain falls by about 0.9 V and pulls the DAC reference gate vbp down by 132 mV through the gate-drain capacitance of the 10/22 um unit devices, and the reference needs hundreds of nanoseconds to recover. Both units gave 47.1, 44.0 and 41.7 uA instead of 34.4 uA in samples 3, 5 and 7, while S/H1 and mirror2x stayed linear with a slope of 2.000 (by-hand gain deck with ammeters, ss_hot, schematic, 2026-12-22). The dac alone, started with both switches open, gave 25.3 uA at 30 ns and 21.9 uA at 400 ns against 20.0 uA from a decided start (by-hand deck, ss_hot). Because every change of circuit or trim code moved the solver's path to the operating point, the error also broke the trim law at codes +4 and -16 and made the gain bench react to unrelated edits.
   The first-stage decks now start every latch decided with .ic, and the code was chosen again at tt (+9, from +6 chosen on the broken bench). The trim bench reads -0.0757 % at tt, and the gain bench -0.1883 % at ss_hot, +0.2244 % at ss_cold and -0.1157 % at ff_cold (extracted sh_core and dac, 2026-12-22). The adc bench starts from a supply ramp and needs no .ic.

Trim law over the span
   make trim-sweep reads the first-stage gain error at codes -16, +4 and +15 against the square-root law drawn through the committed code +8 (-0.091 %), each in a power-up run of the trim deck (trim, tt, extracted sh_core, drawn dac with the 20 uA reference, schematic mirror2x, 2026-12-23).

   ======  ============  =====================
   Code    Gain error    Square-root law
   ======  ============  =====================
   -16     -4.794 %      -4.851 %
   +4      -0.917 %      -0.868 %
   +8      -0.091 %      (reference)
   +15     +1.115 %      +1.256 %
   ======  ============  =====================

   The largest deviation from the law is 0.14 % at +15. Against the untrimmed gain error of -1.669 % (gain, tt, 2026-12-23) the codes -16 and +15 move the gain by -3.18 % and +2.83 %, where the law gives -3.25 % and +2.96 %. The codes +4 and -16 that broke by 12 to 17 % before the latches started decided now follow the law.

Latency marker one code low at ss_cold
   With noise attempt 3 in the S/H and without CF in the transconductor, the whole circuit read every ramp code in order at ss_cold, but the marker sample read 6 where 7 is due (adc, ss_cold, drawn sh_core and dac, 2026-12-22, marker codes 0 0 0 6 7 7 7). tt, ss_hot and ff_cold read faults = 0.
   A by-hand copy of that run, identical up to 3.36 us and saving node voltages only, gave the same codes. The marker edge comes at 3161 ns while S/H1 holds, and S/H1 tracks it from 3183.1 to 3206.5 ns. Before the edge the follower M8 was cut off. Its gate sat at 0.17 V and was still falling, below fb at 0.38 V, so the op-amp output had run towards the rail. After the edge the op-amp output rose at about 46 V/us, M8 conducted again only from about 3178 ns, and fb reached 1.317 V at the hold edge of S/H1, against 1.625 V when settled. By the static transfer of vi that is 13.0 uA of the 25.6 uA due. Both 1.5-bit stages chose their top segment and the last comparator decided 0, which places the held current between 10.8 and 13.1 uA (code 6 with the 17.47 uA DAC unit of ss_cold). The next sample found vi settled and read 7. S/H1 held what vi delivered, and the residues were not the cause.
   M8 was cut off because the fb sink M9 ran out of current. The lowest input of the bench (0.375 V, 0.625 V below vcm) asks 25.9 uA through rsil at ss_cold, and the sink, three units of ib_vi, carries at most 26.5 uA there. A DC sweep of vi alone into 1.4 V clips at 26.47 uA below vin = 0.36 V. The fall from the top of the ramp (1.25 V in 10 ns) pulls nbias down by 24 mV through the gate-drain capacitance of M9, and nbias recovers over hundreds of nanoseconds. Through the three low samples the sink ran about 1 uA below its DC value, at 25.5 uA by the drop across rsil, less than the input asked.
   vi alone at ss_cold, fed with the last 300 ns of the bench input and loaded by 1.45 V, shows the same. M8 is cut off before the edge (gate at 0.136 V, fb at 0.382 V), and 45.5 ns after the edge, where S/H1 ends its track phase, the output is 13.30 uA against 26.25 uA settled. The same step started from the DC point at 0.375 V, with the gate at 1.075 V, reaches 28.06 uA at 45.5 ns and settles within 36 ns (by-hand decks, ss_cold, schematic, 2026-12-22).
   M9 and the output sink M15 now take four units of their bias in place of three (M9 at 320/8 um over R6 of 8 um width, M15 at 16/8 um over 95.25 um of R9). The sink then carries 35.3 uA at ss_cold and 49.0 uA at ff_cold, against 26.5 and 36.7 uA before, and the gain is unchanged (41.14 against 41.10 uA/V at ss_cold). The top of the linear range at ss_cold, taken 0.2 uA from the straight line, moves from 1.750 to 1.700 V, still above the ramp top of 1.625 V. The vi-alone sequence deck now keeps M8 on (gate at 1.158 V before the edge) and reads 27.58 uA at 45.5 ns (DC sweeps and sequence deck, by hand, schematic, 2026-12-22).

   ==================================  ========  ========  ========  ========
   Figure (schematic vi_out)           tt        ss_cold   ss_hot    ff_cold
   ==================================  ========  ========  ========  ========
   vi_loop.phase_margin_deg, before    93.14     95.05     94.03     68.93
   vi_loop.phase_margin_deg, after     97.83     101.39    98.19     63.77
   vi_noise.input_na, before           32.68     28.59     26.17     41.71
   vi_noise.input_na, after            36.31     31.67     29.17     46.41
   ==================================  ========  ========  ========  ========

   The "before" figures come from by-hand copies of the same runs with the three-unit sinks put back (2026-12-22). At ff_cold the margin falls by 5.2 deg, because the follower runs at more current and the loop crosses at 163.8 MHz instead of 153.3 MHz at the top input. vi_noise rises by about 11 % at every corner, since the two sinks and the output mirror carry a third more standing current. R8, M9, M13, M11 and M15 lead the listing, whose per-source entries add to the total. The budget of 8 nA was out of reach before.
   adc reads faults = 0 with the four-unit sinks at ss_cold and tt (marker codes 0 0 0 7 7 7 7 at both, 2026-12-22). The same by-hand deck as above, with the S/H netlists of the failing run and only the sinks changed, also reads faults = 0 at ss_cold, and with the three-unit sinks on the later S/H netlists the marker still reads 6, so the mend is in vi alone. With four units the lower ramp transitions at ss_cold come one sample earlier (first code 1 at ramp sample 8 against 9), while the upper ones stay. The cause was not established.
   At ss_hot and ff_cold the runs with the four-unit sinks stopped with timestep too small at rst_n, at 3.36 us and 0.53 us (adc, S/H netlists of the later acquisition work, 2026-12-22). On the same netlists the three-unit vi completed at ff_cold with faults = 0, and so did the four-unit vi on the S/H netlists of the failing run (by-hand copies, 2026-12-22). At the ff_cold stop rst_n sat at 0.61 uV, near vntol, and the step failed at a falling clock edge during bias start-up. With the reset fed through 50 ohm in place of 1 kOhm the ff_cold deck completed with faults = 0, while the ss_hot deck stopped at the same 3.36 us, now at node clk, just before a rising clock edge. The three-unit vi was not run at ss_hot on these netlists. Both stops are open.
   Two slow effects in vi remain open. The kick of nbias leaves a tail in the output. After the 1.25 V fall the vi-alone deck reads 31.5 uA at 20 ns and is still 1.5 uA from its DC value 145 ns later (ss_cold, four-unit sinks). The bias lines of vi also start slowly, because CG charges through R11 and the gate of M9 through the nbias diode. After a 10 ns supply ramp, with the input held at 0.7 V and the other outputs of bias_gen unloaded, vi alone at ss_cold is 3.0 uA from its final output at 2.0 us and 0.18 uA at 3.5 us with three-unit sinks, and 4.1 and 0.26 uA with four. In the whole circuit nbias is within 3 mV of its final value from 1.5 us on, and nsinkf was not saved there.

Missing code at ss_hot with the ramp from 1.0 us
   With the default trtol the ramp at ss_hot read code 1 missing (adc, ss_hot, 2026-12-23), because the converter was not ready. At 1.01 us, the 20th cycle, the two DAC units of block 1 carried 12.65 uA against 34.41 uA at the end of the run, and vi stood 9.8 uA above its settled transfer (copy of the adc bench with 0 V ammeters between vi, S/H1, S/H2 and S/H3, ss_hot, drawn sh_core and dac, 2026-12-23). The other corners were as far off. The ramp now starts after 40 cycles (2.0 us), and the power-up mends in the DAC, bias_gen and vi_out (entries "DAC gate line slow at power-up", "Slow tail of the output gate line" and "Slow start of the transconductor bias lines") make the converter ready within 1.85 us at every corner. The stops at rst_n came with trtol=20, which the bench no longer sets.

Whole-circuit run over its CPU line with the logic in transistors
   With the default trtol the 4.5 us run took 24.0 minutes at ss_hot (adc, 2026-12-23) and 28.6 minutes at ss_cold (by-hand copy of the adc deck at -20 C), about 41 to 47 ms a time point over about 35,000 points. The correction logic now runs as its synthesised gate-level netlist in Icarus (ngspice d_cosim) behind bridges at the level shifters' outputs, which switch at vddd/2 and load the shifters with the cells' input pin capacitance from the kit's Liberty at each logic supply. Every analog block stays in transistors. The bench then takes 16.0 to 18.6 minutes a corner, about 25 ms a point, and reads the same ramp and marker codes as the transistor logic at ss_hot and ss_cold (adc, every corner, 2026-12-23, before the power-up mends). Any XSPICE device makes ngspice lower trtol to 1 for the whole circuit, so the deck sets xtrtol=7, which keeps the default. make sim-transistor-logic runs the transistor logic at ss_cold outside CI.

Whole-circuit run stops at ss_hot
   With the four-unit sinks in vi_out and the separate vref divider in sh_bias, the adc run at ss_hot stopped with timestep too small at rst_n at 1.26 us (by-hand copy of the adc run, drawn sh_core and dac, 2026-12-22). Copies of it changed in one thing each stopped as well: the reset through 50 ohm in place of 1 kOhm at 1.01 us, 10 pF on the reset line in place of 1 pF at 1.01 us, abstol=1e-10 with vntol=1e-5 at 1.26 us, the same with the 50 ohm reset at 1.26 us, and maxord=2 at 1.26 us. Every stop lies about 4 ns after a rising clock edge, at rst_n. With trtol at its default of 7 in place of 20 the run completed in 24 minutes and read the ramp codes 0 0 0 0 2 2 2 2 2 2 2 2 3 ..., with code 1 missing (faults = 1), and the marker correctly (by-hand copies, ss_hot, 2026-12-23). A copy with the step limit at 0.1 ns was stopped unfinished after 21 minutes. The cause of the stops and of the missing code is open.

S/H input node moves with the residue
   In the same gain deck, node x of S/H2 moved from 1.3765 V to 1.5976 V for residues of -18.8 to +16.5 uA, about 6.3 kOhm (ss_hot, schematic, 2026-12-22), against the 50 mV that the plan allows on a signal terminal. The loop amplifier of noise attempt 3 (8/1 um pair with RB1, RB2 as loads) has less gain than the earlier 100/0.5 um pair with helper sources. It did not cost gain in the first stage, and it is open.

Recovery bench levels from a stale table
   overrange_recovery and threshold_settling gave no figure, because the S/H1 input levels next to the thresholds came from a fixed table per corner, and at tt both levels next to the lower threshold read decision 1 (recovery, 2026-12-22). The same bench with the levels found in the run placed the thresholds at -4.625 to -4.531 uA and 5.000 to 5.094 uA at tt, and at -4.156 to -4.062 uA and 4.250 to 4.344 uA at ss_cold, against -4.45 and 5.3 uA, and -3.85 and 4.6 uA, in the table.
   The bench now finds its levels from the circuit it runs. Six bisection runs of the same deck hold one trial level for each threshold over two samples and read the decision of the second, which leaves each threshold within 0.047 uA of the middle of its bracket. The sequence then sets its levels 0.1 uA either side of each middle. The post reads every trial again, fails unless each bracket is at most 0.1 uA wide and each level lies on its own side within 0.15 uA of the threshold, and fails on a latch output between 20 % and 80 % of the supply or on a missing sample. A test sample that decides differently from its repeat is judged against the repeat moved by the DAC step, which the two repeats either side of the same threshold give.
   A 0 V ammeter in series between the input source and x left the first-stage deck without an operating point at tt (gmin and source stepping failed), so the ammeter sits between ground and the source. A 0 V ammeter between S/H1 and mirror2x did the same in a by-hand deck with the 30 uA offsets.
   With the 30 uA offsets the bench read overrange_na = 153.86 nA at tt and 129.57 nA at ss_cold, and threshold_na the same, both set by the first sample after +40 uA at the input (recovery, schematic mirror2x with the drawn sh_core and dac, 2026-12-22).

Overrange residue error comes from the DAC and S/H1
   With the 60 uA offsets of the entry "Input offset of 60 uA" the bench reads overrange_na = 140.6 nA at tt, 159.4 nA at ss_cold, 177.1 nA at ss_hot and 93.5 nA at ff_cold, and threshold_na the same (recovery, schematic mirror2x with the drawn sh_core and dac, 2026-12-22). The first sample after +40 uA sets both figures at every corner, so the mirror cut-off was not the cause. The samples after the full-scale steps read 36.7 to 55.2 nA after +20 uA and 9.3 to 20.4 nA after -20 uA. A by-hand copy of the sequence at tt, with an ammeter between S/H1 and mirror2x, read the residue 124 nA above its repeat at 24 ns into phi1 and still falling by about 20 nA/ns. In that sample mirror2x nodes d and gate agreed with the repeat within 0.1 mV. The S/H1 output was 18 nA short of its value in the repeat (4.7044 against 4.7228 uA), which gives 37 nA at the residue, so S/H1 had not acquired the step from -38.4 uA within its track phase. The remaining 87 nA is put down to the DAC, from its node voltages and not from a measured current. Both units switch after the overrange, and their drains xlo and xhi rose by 42 mV and decayed with a time constant of about 7 ns (2.4736 V at 10 ns and 2.4490 V at 24 ns, against 2.4454 V in the repeat), while vbp moved by 1.6 mV (by-hand sequence deck, tt, schematic mirror2x with 60 uA offsets before the resistor correction, drawn sh_core and dac, 2026-12-22). Both rows stay open, and the next step is in the DAC, whose unit drains must settle faster after a switch of both units.

DAC share of the overrange error
   With the DAC of block 1 replaced by two ideal 20.07 uA sources steered by the same switch gates, the sample after +40 uA (at -5.00 uA) read 35.3 nA from its repeat at tt, against 131.3 nA (at -4.87 uA) with the extracted DAC (by-hand copies of the recovery sequence on the netlists of the CI run, tt, 2026-12-22). The DC sweep found no operating point with the ideal sources, so that run kept the default levels. The DAC therefore gives about 96 nA of the error at tt, and the rest is of the size that S/H1 leaves unsettled (entry "Overrange residue error comes from the DAC and S/H1").
   The DAC alone (extracted dac with bias_gen, iout held at vdda/2 - 0.15 V through a 0 V ammeter, dump at vssa, decisions 1, 2, 0 and 0 as in the sequence) gives 37.1 nA at tt and 46.0 nA at ss_hot between the first and the second sample after both units switch (by-hand deck, 2026-12-22). When both unit drains slo and shi jump from the dump at 0 V to iout, they kick the cascode gate line ibias by 53.6 mV at tt (46.8 mV at ss_hot) through the gate-drain capacitance of the 16/1 um cascodes and the slo-ibias and shi-ibias wiring (4.6 and 3.9 fF). The cascode sources xlo and xhi follow the gate (38 mV at tt) and both decay with a time constant of about 7 ns, and the unit currents carry the discharge of xlo and xhi. A slower part, about -18 nA at tt, comes from vbp and recovers over several hundred nanoseconds, and it mostly cancels between the two samples. With 2 pF from ibias to vdda the same deck reads 25.7 nA at tt and 16.9 nA at ss_hot, and with 10 pF 3.9 and 2.4 nA, the kick falling to about 1 mV.
   In the first stage, 10 pF from the DAC bias node of block 1 (ib_dac1_block) to vdda brought the sample after +40 uA from 131.3 to 40.1 nA at tt and from 168.9 to 44.8 nA at ss_hot, and the samples after the full-scale steps from 47.5 to 10.7 nA and from 56.7 to 6.4 nA (by-hand copies of the recovery deck on the netlists of the CI run, 2026-12-22). The sample after -40 uA, where both drains fall to the dump, read 23.7 and 49.7 nA without the capacitor and 22.9 and 48.9 nA with it. The kick of the cascode gate line therefore accounts for about 90 nA at tt and 124 nA at ss_hot, more than the DAC alone shows with iout held fixed.
   The DAC was not changed. 10 pF is about 80 by 80 um of MIM, and a capacitor to vdda would hold ibias near vdda at power-up, while bias_gen pulls it down by about 2 V with 10 uA, against the 2 us that bias_startup allows. On the DAC alone the same 10 pF to vssa reads the same 3.9 and 2.4 nA. A capacitor to vssa, its start-up, and a dump node held near the iout voltage so that the drains do not swing (the dump pin is tied to vssa in the bit cell) were not tried in the first stage. overrange_recovery and threshold_settling stay open.

DAC gate line decoupled, not kept
   80 x 80 um of MIM (about 10 pF) from the DAC's cascode gate line ibias_dac to vssa, in the bit cell outside the drawn dac, brought the recovery bench to 37.91 nA at tt and 58.85 nA at ss_hot, against 112.32 nA at tt without it (recovery, extracted sh_core and dac, sh_bias with the separate vref divider, 2026-12-22). The worst sample was then the one after -40 uA, whose error the capacitor did not change.
   The gate line has about 70 kOhm behind it (Rcas and the reference diode), so the capacitor slows the DAC's power-up. After a 10 ns supply ramp the unit current read 25.0 uA at 1 us, 22.1 uA at 2 us and 20.9 uA at 3 us against 20.07 uA at tt, where without the capacitor it read 12.2, 19.6 and 20.0 uA (by-hand power-up deck of bias_gen and the dac with the loads of the unit bench, tt, 2026-12-22). The whole circuit then read code 2 for the first 11 ramp samples at tt and code 2 or 3 for the first 12 at ss_hot, and at ss_cold the first codes came out of order (adc, tt, ss_cold and ss_hot, 2026-12-22, faults 2, 1 and 2). The same run at tt without the capacitor reads faults = 0, and with 40 x 40 um (about 2.4 pF) also faults = 0 but with the first code 1 two samples early (by-hand copies of the adc run, tt, 2026-12-22). The capacitor was taken out. A cascode gate line of low impedance in the drawn dac, which removes the kick without slowing the start, is the next step for both recovery rows.

Trim code after the faster S/H loop
   With the loop amplifier of acquisition attempt 4 and the 60 uA offsets of mirror2x, the first-stage gain rose by about 0.2 %, and code +9 read +0.147 % at tt and +0.396 % at ss_cold, over the 0.3 % of gain_trimmed (gain, extracted sh_core, 2026-12-22). The S/H loop now has twice the gain, so less of the S/H's own gain error is left for the trim. Code +8 reads -0.038 % at tt, +0.203 % at ss_cold, +0.006 % at ss_hot and -0.031 % at ff_cold on the same bench, and is committed.
   The trim bench then stopped at code +7, whose transient operating point failed (gmin and source stepping, then timestep too small at clk), while a plain op at code +7 converged to the same x as at +8 within 0.1 mV (by-hand decks from the trim run, tt, 2026-12-22). The transient operating point holds the latches at their .ic values, and .nodeset in their place failed at +8 as well. With optran (1 ns steps for 2 us, after gmin and source stepping have failed) the point at +7 converged with x 1.1 mV from the plain op, but the trim bench then read +0.347 % at +7 against -0.038 % at +8 and +0.147 % at +9 (trim, tt, 2026-12-22). The gain rises with the code, so that point was doubted, and optran was not kept.
   A DC copy of the mm_stage deck without mismatch, with the trim bits driven to codes +6 to +10, reads a static first-stage gain error of +0.948, +1.128, +1.307, +1.486 and +1.664 % (tt, drawn sh_core and dac as in the sign-off run, 2026-12-22). The static law steps by 0.179 % a code and is monotonic through the carry from +7 to +8, so the +0.347 % that the optran point gave at +7 was not the circuit's. With the separate vref divider of acquisition attempt 5 in sh_bias, the transient operating point at code +7 converges, and the trim bench reads -0.0336 % at +8, -0.2187 % at +7 and +0.1515 % at +9, so neither neighbour is better (trim, tt, extracted sh_core, 2026-12-22). Nothing in the deck was changed for that, so the point at +7 was found on a new path to the operating point, and the same failure can come back with another circuit change.

Gain and threshold mismatch by contributor
   mm_stage reads a gain sigma of 1.96 % and threshold sigmas of 2.18 and 2.30 uA (tt, 30 samples, drawn sh_core and dac, 2026-12-22). Copies of its 30 decks with the same seeds, run with the mismatch of one group of devices switched off (the kit's mm_ok=0 on those instances, or the typical model section in place of the mismatch section), split the figures as below (tt, 2026-12-22).

   ================================================  ==========  ===========  ===========
   Mismatch left on                                  gain sigma  upper sigma  lower sigma
   ================================================  ==========  ===========  ===========
   every device (mm_stage)                           1.96 %      2.18 uA      2.30 uA
   MOS only                                          1.61 %      1.63 uA      1.57 uA
   resistors only                                    0.39 %      0.62 uA      0.78 uA
   MOS, without MM5 and MM7 of the S/H               0.92 %      1.56 uA      1.63 uA
   MOS, without every S/H device                     0.90 %      1.04 uA      1.02 uA
   ================================================  ==========  ===========  ===========

   The converter mirror MM5, MM7 (5/0.5 um, 2.5 um2 each) gives about 1.3 % of gain sigma, nearly all of the S/H's share. Its ratio error scales the differential current that the loop forces through the pair. The bit cell's MOS give 0.9 %, of which mirror2x alone gives 0.72 % (mirror_mm). For the thresholds the S/H's MOS give about 1.2 uA, the bit cell's MOS 1.0 uA and the resistors 0.6 to 0.8 uA.
   The first-stage budget of 0.6 % is below the bit cell's share alone. Four times the area in MM5 and MM7 would halve their part, but it puts four times the gate capacitance on y7, a node inside the track loop, whose crossover already sets acquisition. That step was not tried. Larger mirror2x units slowed node d past the window (entries "Large mirror units slowed node d" and "Large mirror units on the decided decks"). The rows stay open. A start-up calibration of the stage gain, which the plan leaves for after the specification, is the lever that does not cost speed. With the separate vref divider of acquisition attempt 5, mm_stage reads 1.81 % of gain sigma and threshold 3 sigmas of 7.92 and 8.18 uA (sign-off run, tt, 30 samples, 2026-12-23). The new divider was not split out, so the cause of the change is not established.

Benches
-------

Trim codes lost between runs
   The first trim bench kept the neighbouring codes as vectors, which stay behind in the plot of the run that made them, so after the first reset the next alterparam read an empty value and the bench gave no figure (whole signoff run in the work tree, 2026-12-21). The codes are now kept as plain control variables.

Narrow mirror unit stops the second gain run
   With the planted fault mirror_unit_width (one output unit of mirror2x 5 % narrower) on the 60 uA mirror2x, a by-hand copy of the gain deck at tt converges for the committed code and reads gain_trimmed at -2.420 %, so the decided start lets the fault show. The second run at trim code 0 finds no operating point (gmin and source stepping fail, then "timestep too small"), which voids the run. The same circuit with code 0 from a fresh start fails the same way, while a reset alone does not. A .nodeset of held, d and gate in both blocks let the faulty circuit converge at code 0 from a fresh start, but in the whole gain deck the second run still failed for the faulty circuit and now failed for the fault-free one as well (its first run read -0.0651 %, as without the .nodeset), so the deck keeps no .nodeset. The fault is therefore still not caught by a figure.
   With code +8 the sign-off run caught the fault at every corner, reading gain_trimmed at -2.08 to -2.40 % (faults check of the sign-off run, 2026-12-22), so both runs of the gain deck found their operating point there.

First-stage operating point from a power-up
   The first-stage decks found their operating point by the solver's own path (gmin and source stepping from the latches' initial states), and every circuit change moved that path. With the 20 uA DAC reference the first gain run at tt found no point at all (transient operating point failed, timestep too small at clk), and the planted fault mirror_unit_width had done the same at tt (gain, tt, 2026-12-23). The gain, trim and supply decks now take their point from ngspice's transient operating point alone (optran with the ordinary iteration, gmin and source stepping switched off): a power-up from a 10 ns supply ramp with the clock held low and the latches decided, run for 6 us before the clocked transient starts. Such a point depends on the circuit and not on the solver's path.
   A node listing of that power-up run for 12 us showed the DAC gate line and the bias_gen outputs still 0.65 mV from their final values at 3 us and within 0.01 mV at 6 us, while the other nodes that moved after 3 us were floating wells, dummy metal and the inner stack nodes of the latches' NAND gates, which the first strobes set (by-hand copy of the gain deck with the clock held, tt, 2026-12-23). With 3 us of power-up the committed code read +0.085 % at tt and with 6 us +0.048 %, against -0.034 % from the solver's own point, while code 0 read -1.530 % in all three (by-hand copies of the gain deck, 2026-12-23, before the 20 uA DAC reference). The committed code's figure therefore depended on the path to its point, and the power-up gives the figure of the circuit as it starts. The planted fault now reads gain_trimmed at -2.28 % at tt (3 us), and -2.00, -2.32 and -2.24 % at ss_cold, ss_hot and ff_cold (6 us), outside +-0.3 % at every corner (gain on a patched copy, 2026-12-23, before the 20 uA DAC reference).
   In the sign-off run of 2026-12-23 (fresh clone) the solver's own point of sh_acq failed at ss_cold (gmin and source stepping, then ngspice's default transient fallback), and the same power-up found it in a by-hand copy of that run, so sh_acq starts the same way. In the recovery deck the power-up stopped with timestep too small at ss_cold in that run, and in by-hand copies with supply ramps of 100 ns and 1 us, while the solver's own point of the same copy converged. The recovery deck therefore keeps the solver's point, and the cause of the failure is not established. The deck's stop conditions at 355 ns and later, which may also apply to the power-up's own time, were not tested as a cause.

Recovery bench runtime
   The recovery bench took about 16 minutes a corner on its own and about 20 minutes in the CI run, because six bisection transients of 335 ns located the two thresholds before the sequence of 735 ns. The search also printed its .meas values (search_lo1, search_hi1, search_half) as figures without a row.
   A DC sweep of the same deck with the clock input at 0 V (S/H1 tracking, strobe low) finds where the first inverter of each comparator switches, within about 8 nA. It places the thresholds at -4.672 and 5.136 uA at tt, -4.153 and 4.411 uA at ss_cold, -4.192 and 4.301 uA at ss_hot and -5.314 and 6.310 uA at ff_cold (by-hand DC sweeps on the netlists of the CI run, 2026-12-22). The brackets of the bisection in the CI run put the clocked thresholds from 0.19 uA below to 0.05 uA above these points, and at ss_cold both lie 0.07 to 0.19 uA below. The latch state did not move the DC points. The clocked threshold also depends on the samples before it. At tt a level of 5.035 uA held for one sample after a 10 uA step decided 2, while 5.10 uA held for two samples decided 1, so a level is judged only by its repeat.
   The deck now runs the DC sweeps (0.25 uA steps, then 10 nA steps over 0.4 uA around each switch) and one transient. After a full-scale step of each sign the first level of each threshold is held for two samples, at the lower DC point and 0.14 uA below the upper one, so that it falls inside the middle segment. The transient stops at 355 ns, reads the two repeats, and sets the levels after the overranges 0.2 uA further out. Only when a first level decides for the outer segment does the run go on by three samples per threshold (a full-scale step, a level 0.2 uA on the middle side and its repeat). The post reads the DC points from the sweep tables itself and fails unless each first level lies within 10 nA of its DC point, the repeats read decision 1 and the outer decision, their levels lie at most 0.2 uA apart, every sample is there and every latch has decided. The first point of each fine sweep is skipped, because at ss_hot the operating point found there sat on the wrong side of the switch. ngspice prints "doAnalyses: Too many iterations without convergence" at the stop, and the waveforms are continuous across it. The deck prints no figures of its own.
   The step limit of 0.25 ns in place of 0.1 ns moved the overrange error at tt by 1.1 nA (131.74 against 130.65 nA, the old sequence) and saved no time, because the solver takes steps of about 0.05 ns around the clock edges anyway. trtol=20 cut the time points by 28 % and the run time by 2 %, and is not used.
   On the netlists of the CI run the new bench reads overrange_na = 131.34 nA at tt, 147.18 nA at ss_cold, 168.90 nA at ss_hot and 92.19 nA at ff_cold, against 130.65, 153.91, 173.73 and 93.17 nA with the bisection (recovery, by-hand copies of the deck with the committed netlists, 2026-12-22). The first sample after +40 uA still sets both figures. The run took 4.8, 4.8, 5.1 and 5.7 minutes with two of these runs and about five other simulations sharing the machine, and no corner needed the extra samples. Through signoff sim at tt the whole bench took 5.3 minutes, 1.1 of them in the DC sweeps, whose three operating points need source stepping and about 10 s each.
