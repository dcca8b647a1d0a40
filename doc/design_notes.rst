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

Input transconductor
--------------------

Loop open at ss_cold with the input at 1.5 V
   vi_loop could not find a unity crossing because the loop gain was near zero. The follower drain sat at about 1.6 V under a 40/1 um PMOS mirror, so the follower left saturation and the op-amp output hit the rail. A 200/1 um output mirror with less degeneration moved the follower gate to at most 2.69 V at 3.0 V supply, and the loop closes at every corner.

Gain error and bend of the transconductor
   A DC sweep of vin into a load at vdda/2 read +1.4 % of gain error and 0.18 % of full scale deviation at tt. The output conductance of the 4 um long bias sink added to the signal. 8 um long sinks and an rsil 1.1 % longer than 25 kOhm gave -0.03 % and 0.12 % (by-hand deck, tt, 2026-12-21).

Input transconductor noise and range
   .noise at ss_hot gives 46 nA rms of vi output current noise from 1 kHz to 135 MHz (by-hand deck, 2026-12-21), against 12 nA in the plan. The output mirror is only lightly degenerated (0.08 V) to leave the follower drain room at ss_cold, and the gate capacitance of the bias sinks bypasses their rppd degeneration inside the band. The vi gain follows rsil, -25.7 % at ss_hot and +35.8 % at ff_cold, while bias_gen is now nearly flat, so the two no longer track. At ff_cold the +-1.25 full-scale ramp of the adc bench asks for about +-34 uA, and the follower cuts off near -30 uA because its bias sink is 30 uA. Both are open.

Transconductor noise, attempt 1
   vi_noise (S/H1 tracking as the load, the transconductor's devices summed by source, schematic, 2026-12-22) read 33.0 nA at tt before this change. The output sink M15 led with 17.9 nA, then the output mirror degeneration R8 (11.5 nA), the fb sink M9 (11.4 nA), R7 (9.0 nA) and M11 (8.6 nA). M15 was 240/8 um over 8.2 kOhm, and its gate capacitance of several pF bypassed the degeneration from about 1 MHz, so its channel noise reached the output in band. The output sink now has its own bias line (M16, M17, R10), filtered by R11 and CG near 0.7 MHz, a 12/8 um device and 0.5 V across R9. R2 lifts ncas to keep M14 in saturation. R7 and R8 went from 20 to 30 um, the most that keeps the follower in range at ss_cold (the output stays linear up to vin = 1.725 V in a by-hand DC sweep at ss_cold). CF (60 x 60 um) puts the pole at the mirror input near 30 MHz, which band-limits the follower, the fb sink and rsil. vi_noise now reads 18.8, 16.7, 15.4 and 23.3 nA at tt, ss_cold, ss_hot and ff_cold, and vi_loop 93.2, 95.1, 94.1 and 64.2 deg (schematic, 2026-12-22).
   CF was taken out again, because the whole circuit then read the latency marker four codes low at tt and the first low sample after the ramp two codes high (adc, tt and ss_cold, 2026-12-22). The 2.9 FS step of the marker charges the 60 x 60 um capacitor through the mirror's own signal current, so the large-signal response of the mirror input is far slower than its small-signal pole. Without CF the same bench reads faults = 0 at tt, and vi_noise reads 25.0, 22.2, 20.5 and 30.8 nA at tt, ss_cold, ss_hot and ff_cold, with vi_loop 93.1, 95.1, 94.0 and 68.9 deg (schematic, 2026-12-22).
   The budget of 8 nA stays out of reach for this class-A stage. The output sink and the output mirror each carry the full-scale current plus the signal, and a source degenerated by a drop V adds at least sqrt(4kT I / V). The devices on the output side (R8, M11, M13, M15, R9) alone made 16.6 nA at tt in the run with CF. A class-AB output or a smaller full-scale current is the lever left.

Unequal fingers on a matched pair
   An edit gave ng=4 to one device of each matched pair in the output mirror only. It was found on reading the netlist and corrected.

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

Latency marker one code low at ss_cold
   With noise attempt 3 in the S/H and without CF in the transconductor, the whole circuit reads every code of the ramp in order at ss_cold, but the marker sample reads 6 where 7 is due, and 7 from the next sample on (adc, ss_cold, drawn sh_core and dac, 2026-12-22; marker codes 0 0 0 6 7 7 7). At tt the same bench reads faults = 0. The marker is a step of about 2.9 FS at ss_cold, held through the hold phase and acquired in one track phase, which is the case that sh_acq shows unsettled at the slow corners (23.2 to 23.4 ns, the phase length). The cause is inferred from these two benches and was not proven by reading the held value of S/H1 in the adc run. The first-cut S/H, with its wider track band, passed the same marker at every corner. This is open, together with the acquisition row.
   With acquisition attempt 4, which brought sh_acq at ss_cold from 23.4 to 20.4 ns, the marker codes at ss_cold are unchanged (adc, ss_cold, code +9, drawn sh_core and dac, 2026-12-22). A by-hand copy of that run with 0 V ammeters at the three stage inputs stopped at 3.01 us with timestep too small at rst_n, before the marker, so the held values were not read and the cause is still not established.

S/H input node moves with the residue
   In the same gain deck, node x of S/H2 moved from 1.3765 V to 1.5976 V for residues of -18.8 to +16.5 uA, about 6.3 kOhm (ss_hot, schematic, 2026-12-22), against the 50 mV that the plan allows on a signal terminal. The loop amplifier of noise attempt 3 (8/1 um pair with RB1, RB2 as loads) has less gain than the earlier 100/0.5 um pair with helper sources. It did not cost gain in the first stage, and it is open.

Recovery bench levels from a stale table
   overrange_recovery and threshold_settling gave no figure, because the S/H1 input levels next to the thresholds came from a fixed table per corner, and at tt both levels next to the lower threshold read decision 1 (recovery, 2026-12-22). The same bench with the levels found in the run placed the thresholds at -4.625 to -4.531 uA and 5.000 to 5.094 uA at tt, and at -4.156 to -4.062 uA and 4.250 to 4.344 uA at ss_cold, against -4.45 and 5.3 uA, and -3.85 and 4.6 uA, in the table.
   The bench now finds its levels from the circuit it runs. Six bisection runs of the same deck hold one trial level for each threshold over two samples and read the decision of the second, which leaves each threshold within 0.047 uA of the middle of its bracket. The sequence then sets its levels 0.1 uA either side of each middle. The post reads every trial again, fails unless each bracket is at most 0.1 uA wide and each level lies on its own side within 0.15 uA of the threshold, and fails on a latch output between 20 % and 80 % of the supply or on a missing sample. A test sample that decides differently from its repeat is judged against the repeat moved by the DAC step, which the two repeats either side of the same threshold give.
   A 0 V ammeter in series between the input source and x left the first-stage deck without an operating point at tt (gmin and source stepping failed), so the ammeter sits between ground and the source. A 0 V ammeter between S/H1 and mirror2x did the same in a by-hand deck with the 30 uA offsets.
   With the 30 uA offsets the bench read overrange_na = 153.86 nA at tt and 129.57 nA at ss_cold, and threshold_na the same, both set by the first sample after +40 uA at the input (recovery, schematic mirror2x with the drawn sh_core and dac, 2026-12-22).

Overrange residue error comes from the DAC and S/H1
   With the 60 uA offsets of the entry "Input offset of 60 uA" the bench reads overrange_na = 140.6 nA at tt, 159.4 nA at ss_cold, 177.1 nA at ss_hot and 93.5 nA at ff_cold, and threshold_na the same (recovery, schematic mirror2x with the drawn sh_core and dac, 2026-12-22). The first sample after +40 uA sets both figures at every corner, so the mirror cut-off was not the cause. The samples after the full-scale steps read 36.7 to 55.2 nA after +20 uA and 9.3 to 20.4 nA after -20 uA. A by-hand copy of the sequence at tt, with an ammeter between S/H1 and mirror2x, read the residue 124 nA above its repeat at 24 ns into phi1 and still falling by about 20 nA/ns. In that sample mirror2x nodes d and gate agreed with the repeat within 0.1 mV. The S/H1 output was 18 nA short of its value in the repeat (4.7044 against 4.7228 uA), which gives 37 nA at the residue, so S/H1 had not acquired the step from -38.4 uA within its track phase. The remaining 87 nA is put down to the DAC, from its node voltages and not from a measured current. Both units switch after the overrange, and their drains xlo and xhi rose by 42 mV and decayed with a time constant of about 7 ns (2.4736 V at 10 ns and 2.4490 V at 24 ns, against 2.4454 V in the repeat), while vbp moved by 1.6 mV (by-hand sequence deck, tt, schematic mirror2x with 60 uA offsets before the resistor correction, drawn sh_core and dac, 2026-12-22). Both rows stay open, and the next step is in the DAC, whose unit drains must settle faster after a switch of both units.

Trim code after the faster S/H loop
   With the loop amplifier of acquisition attempt 4 and the 60 uA offsets of mirror2x, the first-stage gain rose by about 0.2 %, and code +9 read +0.147 % at tt and +0.396 % at ss_cold, over the 0.3 % of gain_trimmed (gain, extracted sh_core, 2026-12-22). The S/H loop now has twice the gain, so less of the S/H's own gain error is left for the trim. Code +8 reads -0.038 % at tt, +0.203 % at ss_cold, +0.006 % at ss_hot and -0.031 % at ff_cold on the same bench, and is committed.
   The trim bench then stopped at code +7, whose transient operating point failed (gmin and source stepping, then timestep too small at clk), while a plain op at code +7 converged to the same x as at +8 within 0.1 mV (by-hand decks from the trim run, tt, 2026-12-22). The transient operating point holds the latches at their .ic values, and .nodeset in their place failed at +8 as well. With optran (1 ns steps for 2 us, after gmin and source stepping have failed) the point at +7 converged with x 1.1 mV from the plain op, but the trim bench then read +0.347 % at +7 against -0.038 % at +8 and +0.147 % at +9 (trim, tt, 2026-12-22). The gain must fall with the code, so the point that optran left was not the circuit's operating point, and optran was not kept. trim_best stays open until the first-stage decks find their point at every code.

Benches
-------

Trim codes lost between runs
   The first trim bench kept the neighbouring codes as vectors, which stay behind in the plot of the run that made them, so after the first reset the next alterparam read an empty value and the bench gave no figure (whole signoff run in the work tree, 2026-12-21). The codes are now kept as plain control variables.

Narrow mirror unit stops the second gain run
   With the planted fault mirror_unit_width (one output unit of mirror2x 5 % narrower) on the 60 uA mirror2x, a by-hand copy of the gain deck at tt converges for the committed code and reads gain_trimmed at -2.420 %, so the decided start lets the fault show. The second run at trim code 0 finds no operating point (gmin and source stepping fail, then "timestep too small"), which voids the run. The same circuit with code 0 from a fresh start fails the same way, while a reset alone does not. A .nodeset of held, d and gate in both blocks let the faulty circuit converge at code 0 from a fresh start, but in the whole gain deck the second run still failed for the faulty circuit and now failed for the fault-free one as well (its first run read -0.0651 %, as without the .nodeset), so the deck keeps no .nodeset. The fault is therefore still not caught by a figure.
   With code +8 the sign-off run caught the fault at every corner, reading gain_trimmed at -2.08 to -2.40 % (faults check of the sign-off run, 2026-12-22), so both runs of the gain deck found their operating point there.
