Design notes
============

Each entry is a failure met during design, with its cause and the fix. Figures name the bench or deck, the corner and the date of the run. "By-hand deck" means an ngspice deck outside the project, run on the schematic netlist with the same corner sections as the benches.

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
   Static linearity in track is 2.4 nA, but at 1 MHz the current that charges node x follows the nonlinear drain voltage of the pair, so the residual grows as (f/f_u) times the pair's nonlinearity. Raising Ie from 15 to 25 uA at the same gm halved it (0.14 % to 0.07 % in a stand-alone deck). The compensation needed for 60 deg of margin brings it back to 0.12 % at tt in sh_lin. This is the main linearity limit of the first cut and is open.

Noise, attempt 1
   sh_noise read 105.3 nA at tt, 94.8 nA at ss_cold, 78.8 nA at ss_hot and 139.0 nA at ff_cold (schematic, trim code 0, 2026-12-21), against the 15 nA row and the plan's estimate of 20 to 27 nA. The frozen part dominates (92 nA at ss_cold). Its main contributors in .noise are the loop amplifier pair, its helper current sources, its tail and its load resistor. Above the loop crossover and up to about 300 MHz the amplifier's gain of about 11 carries their noise onto the hold nodes, so the plan's assumption of kT/C noise times gm does not hold for this topology. The output part (24 nA at ss_cold) comes mostly from the 5 kOhm folded-cascode degeneration and from M1 and M2. Every switch that is on, and every rppd and rsil resistor, gives positive noise in .noise.

Ringing with the bit cell input
   The regulated common-gate input of mirror2x is underdamped with the S/H output capacitance (about 100 fF with wiring). The pair rings at about 170 MHz, the S/H output overshoots by about 7 uA, and acquisition grows by 5 to 8 ns. With an ideal load an earlier version acquired in 14 ns at ss_cold, while sh_acq with bit cell 1 as load reads 20.75 to 22 ns.
