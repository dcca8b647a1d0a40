Design notes
============

Each entry is a failure met during design, with its cause and the fix. Figures name the bench or deck, the corner and the date of the run. "By-hand deck" means an ngspice deck outside the project, run on the schematic netlist with the same corner sections as the benches. A figure given without a bench or deck name comes from such a by-hand deck, run on the schematic on 2026-12-21.

Bias generator
--------------

Start-up slower than 2 us
   The first cascoded output settled in 2.26 us at ss_hot (bias_start, 2026-12-21). The shared gate line of the ten output mirrors is about 60 pF, and the degenerated 40 uA reference branch charged it too slowly. The reference branch now runs at 80 uA, and the same bench reads 1.24 us at ss_hot.

Output current over temperature
   A constant-gm loop on rppd follows 1/(mobility R^2), so 10 uA at 27 C would become about 7.7 uA at -20 C and 13 uA at 85 C. rsil alone over-compensates (11.5 uA to 9.0 uA from -20 C to 85 C). The loop resistor is therefore 700 um of rsil in series with 18.6 um of rppd, about 4.9 kOhm each. By-hand deck at tt: 10.15 uA at -20 C, 10.04 uA at 27 C, 10.08 uA at 85 C. Across the corners the kit's resistor spread remains: 8.74 uA at ss_cold, 8.60 uA at ss_hot, 12.03 uA at ff_cold (2026-12-21).

Input transconductor
--------------------

Loop open at ss_cold with the input at 1.5 V
   vi_loop could not find a unity crossing because the loop gain was near zero. The follower drain sat at about 1.6 V under a 40/1 um PMOS mirror, so the follower left saturation and the op-amp output hit the rail. A 200/1 um output mirror with less degeneration moved the follower gate to at most 2.69 V at 3.0 V supply, and the loop closes at every corner.

Gain error and bend of the transconductor
   A DC sweep of vin into a load at vdda/2 read +1.4 % of gain error and 0.18 % of full scale deviation at tt. The output conductance of the 4 um long bias sink added to the signal. 8 um long sinks and an rsil 1.1 % longer than 25 kOhm gave -0.03 % and 0.12 % (by-hand deck, tt, 2026-12-21).

Input transconductor noise and range
   .noise at ss_hot gives 46 nA rms of vi output current noise from 1 kHz to 135 MHz (by-hand deck, 2026-12-21), against 12 nA in the plan. The output mirror is only lightly degenerated (0.08 V) to leave the follower drain room at ss_cold, and the gate capacitance of the bias sinks bypasses their rppd degeneration inside the band. The vi gain follows rsil, -25.7 % at ss_hot and +35.8 % at ff_cold, while bias_gen is now nearly flat, so the two no longer track. At ff_cold the +-1.25 full-scale ramp of the adc bench asks for about +-34 uA, and the follower cuts off near -30 uA because its bias sink is 30 uA. Both are open.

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
   The first cut read 105.3 nA at tt, 94.8 nA at ss_cold, 78.8 nA at ss_hot and 139.0 nA at ff_cold (schematic, trim code 0, 2026-12-21), against the 15 nA row and the plan's estimate of 20 to 27 nA. The frozen part dominates (92 nA at ss_cold). Its main contributors in .noise are the loop amplifier pair, its helper current sources, its tail and its load resistor. Above the loop crossover and up to about 300 MHz the amplifier's gain of about 11 carries their noise onto the hold nodes, so the plan's assumption of kT/C noise times gm does not hold for this topology. The output part (24 nA at ss_cold) comes mostly from the 5 kOhm folded-cascode degeneration and from M1 and M2. Every switch that is on, and every rppd and rsil resistor, gives positive noise in .noise.
   The second version (separate hold-capacitor followers) reads 95.3 nA at tt, 84.8 nA at ss_cold, 71.0 nA at ss_hot and 128.0 nA at ff_cold (sh_noise, schematic, 2026-12-21). The frozen part is 65 to 120 nA and the output part 28 to 44 nA. On the hold nodes the sampling switches (MTN1, MTN2, MTP1, MTP2) now lead at tt and the ss corners, then the loop pair MB21 and MB22. At ff_cold the loop pair leads. In hold the folding-sink degeneration RF1 and RF2, M1 and M2, and RP1 and RP2 lead.

Ringing with the bit cell input
   The regulated common-gate input of mirror2x is underdamped with the S/H output capacitance (about 100 fF with wiring). The pair rings at about 170 MHz, the S/H output overshoots by about 7 uA, and acquisition grows by 5 to 8 ns. With an ideal load an earlier version acquired in 14 ns at ss_cold, while sh_acq with bit cell 1 as load reads 20.75 to 22 ns.

First stage in the pipeline
---------------------------

Residue not settled at the slow corners
   The gain bench changes the input every sample and alternates between the outer segments, so both DAC units switch and the residue moves by up to 40 uA between samples. The first-stage gain error read -0.13 % at tt and +0.11 % at ff_cold with trim code +5, but -14.85 % at ss_cold and -13.80 % at ss_hot (gain, schematic, 2026-12-21). sh_acq passes at ss_cold (17.05 ns), so S/H1 has acquired. The residue out of mirror2x still moves when S/H2 samples it, because the mirror settles in about 20 ns at the slow corners, against about 7 ns that the pipeline leaves after the DAC switches. This is open. The whole-circuit ramp still converts correctly at every corner, because on a slow ramp the residue moves little between samples and the 1.5-bit redundancy absorbs the rest.

Whole-circuit operating point
   ngspice found no operating point for the whole 3-bit circuit at tt, and none with any option tried at ss_cold, although every block alone converges. With rshunt=1e12 the tt point converged through source stepping in 36 s, but not at ss_cold. The adc bench now starts from a 10 ns supply ramp with uic, as a power-up, and the ramp begins after 20 cycles, because the bias at ss_cold needs about 1.1 us. rshunt=1e12 stays in the options: it adds 1.6 pA at 1.6 V to each node, and it gives the hold nodes of an S/H in hold a DC path.

CPU time of the whole-circuit run
   At reltol=1e-4 the 2.7 us run advanced about 100 ns in 72 s at tt, so the whole run would have taken about 33 minutes. Most of the time went into device evaluation at 23 accepted points per nanosecond around the clock edges. The adc bench judges codes only, and decisions need about 1 uA in 20 uA, so its deck sets reltol=1e-3 and trtol=20, which cut the iterations by 2.8 times.

Trim law broken in the pipeline
   The trim bench at tt (2026-12-21, committed code +5 at the time) read a first-stage gain error of -0.134 % at code +5, +0.054 % at +6, -17.23 % at +4, -12.37 % at -16 and +1.72 % at +15. Codes +5, +6 and +15 follow the square-root law (about 0.19 % a code), while +4 and -16 fall by 12 to 17 %, the same size as the misses of the gain bench at ss_cold and ss_hot. One mechanism is likely behind all of them: a residue that recovers slowly after a large step, for example when the S/H1 output overshoots below -30 uA and cuts off the mirror2x input, which then needs 37 to 43 ns. This is inferred, not proven, and is open. The committed code is +6, the best one found at tt.

Benches
-------

Trim codes lost between runs
   The first trim bench kept the neighbouring codes as vectors, which stay behind in the plot of the run that made them, so after the first reset the next alterparam read an empty value and the bench gave no figure (whole signoff run in the work tree, 2026-12-21). The codes are now kept as plain control variables.
