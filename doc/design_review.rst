Design review
=============

The architecture was reviewed before design work by reviewers who saw only the specification and the plan. They worked concrete cases by hand and reported faults that they could show. A second reading of the plan added cases S1 to S5, and a review of the first circuit in transistors, after it landed, added cases R12 to R23, and a review of the corners and the drawn core added cases R24 to R35. Each row gives the failing case, its severity, the change made and the test or run that covers it. Status is the state of the covering check in the current design, not of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The S/H track delay (1.9 ns at 85 MHz) read as nonlinearity. A linear S/H fitted to the input at the clock edge left a quadrature residual of 1.05 % of full scale.
     - fatal
     - The linearity fit has an offset, a gain and a free sampling delay (in-phase and quadrature terms), and reports the largest residual.
     - tests/measure.test (a 2 ns delayed copy reads under 0.005 %, a cubic reads its own peak); row sh_linearity
     - closed
   * - R2
     - Degenerated S/H pairs did not fit the 3.0 V stack. The NMOS tail fell to -0.1 V at ss_cold.
     - fatal
     - Square-law pairs without degeneration at about 0.3 V overdrive, PMOS where an NMOS tail would have under 0.25 V.
     - S/H benches at ss_cold; rows sh_linearity, gain_trimmed
     - closed: sh_linearity 0.0535 % and gain_trimmed +0.224 % at ss_cold (drawn sh_core, 2026-12-22)
   * - R3
     - Degeneration flattened the trim law to about +-0.3 % over 32 codes.
     - serious
     - Square-law pairs keep the square-root gain law, -3.25 % to +2.96 %.
     - trim bench at codes -16 and +15 at tt; row gain_trimmed
     - closed: make trim-sweep reads -4.794 %, -0.917 % and +1.115 % at codes -16, +4 and +15 against -4.851 %, -0.868 % and +1.256 % by the square-root law through the committed code (trim, tt, 2026-12-23)
   * - R4
     - A +-0.45 V hold-node swing turned one half of each transmission gate off and bent the feed-through with the signal (0.27 %).
     - serious
     - About +-0.1 V of hold-node swing, inside the window where both halves conduct.
     - row sh_linearity at ss_cold
     - closed (0.0535 % at ss_cold, drawn sh_core)
   * - R5
     - The S/H noise budget did not close, and integrating to (pi/2) f_3dB counted only 64 % of the noise frozen on the hold capacitors.
     - fatal for the row
     - Two-part estimate (frozen part over its full band, output part to (pi/2) f_3dB). The analysis gives 20 to 27 nA, so sh_noise stays pending until three recorded attempts confirm it.
     - bench sh_noise at every corner; tests/measure.test (noise integration)
     - open: attempt 3 recorded, 44.3 to 71.2 nA
   * - R6
     - Noise outside the S/H (bit-cell offsets of 100 and 180 uA, the vi) pulled the converter to about 49 dB.
     - serious
     - Bit-cell offsets of 30 uA with rppd degeneration, a degenerated vi sink, and the noise of vi, S/H and bit cell in every model stage.
     - model bench (not built yet); row model_sndr
     - open
   * - R7
     - Thresholds fitted from coarse samples were placed about 0.2 uA wrong, so a check level near a threshold compared residues across a 20 uA step.
     - serious
     - Thresholds by bisection to 10 nA, each check level compared in the segment that the transistors chose.
     - model bench (not built yet); row model_agreement
     - open
   * - R8
     - The acquisition window at the slow corners was shorter than budgeted, and the stale residue before the DAC switches (up to three times full scale) was not counted.
     - serious
     - A 16 ns window at the slow corners, acquisition budgeted at 15 ns after a three-times-full-scale overload.
     - bench sh_acq with the overload during hold; rows sh_acquisition, gain_trimmed
     - open: 18.40, 19.89, 22.81 and 16.55 ns at tt, ss_cold, ss_hot and ff_cold after seven recorded attempts (sign-off run in a fresh clone, 2026-12-23)
   * - R9
     - The CPU caps did not add up to the 30-minute aim of CI.
     - serious
     - A 50-cycle whole-circuit run, the other benches under 12 minutes per corner, real times recorded.
     - CPU times in the README
     - open: .ci/run took 33.7 minutes (sign-off run in a fresh clone, 2026-12-23)
   * - R10
     - bias_gen had eight outputs for nine bias ports.
     - minor
     - Ten outputs, nine used and one spare, each DAC on its own output.
     - adc3 netlist; row function_typical
     - closed
   * - R11
     - The trim span was stated as the linear reading of the code.
     - minor
     - The square-root span is the 32-code reading of +-3.2 %.
     - trim bench at codes -16 and +15 at tt
     - closed: codes -16 and +15 move the gain by -3.18 % and +2.83 % about code 0 against -3.25 % and +2.96 % by the law (make trim-sweep, tt, 2026-12-23)
   * - S1
     - A constant-gm bias follows 1/(mobility R^2), so the 20 uA DAC unit spans about 15 to 26 uA over temperature and the S/H tail nearly steers fully at -20 C. Block benches fed with an ideal 10 uA hid it.
     - serious
     - bias_gen is designed for a flat output current over temperature (resistor coefficient against mobility), and every block bench takes its bias from bias_gen.
     - block benches with bias_gen at every corner; own row dac_unit_current at every corner
     - open: flat over temperature, but the DAC unit spans 17.2 to 24.1 uA over the resistor corners and 16.7 uA at ff with wcs passives
   * - S2
     - A gain bench reading S/H2's held samples includes S/H2's gain, so the trim nulls the wrong quantity (an error of +0.8 % ships while the row reads zero).
     - serious
     - The gain bench reads the settled residue current entering S/H2 at the end of phi1, so the slope is S/H1 and bit cell 1 alone, and the trim code is chosen from that figure.
     - bench gain; tests/stage.test
     - closed
   * - S3
     - With a level held for several cycles the DAC never switches, so a residue that settles too slowly in the 16 ns window is not seen.
     - serious
     - The gain bench changes the level every sample at 20 MS/s, alternating between the outer segments so that both DAC units switch, and judges every first sample after a change.
     - bench gain; model bench (not built yet)
     - closed for the gain bench, which now shows the miss at ss_cold and ss_hot
   * - S4
     - The noise budget left out the signal mirrors (the 2x mirror adds about 18 nA a stage, the vi output mirror about 21 nA), which takes the converter under 50 dB.
     - serious
     - Every device in the signal path is budgeted, from .noise of the S/H, the bit cell and the vi at ss_hot.
     - model bench (not built yet); own rows vi_noise and bit_noise; row model_sndr
     - open: vi_noise reads 20.5 to 30.8 nA and bit_noise 25.4 to 29.3 nA, against budgets of 8 and 10 nA
   * - S5
     - The DAC layout had no configuration of kind analog, so a swapped quarter or a spacing error in the common centroid would land.
     - serious
     - signoff/dac_core.toml of kind analog with DRC, LVS, extraction and a row on the extracted unit currents, pending until the DAC is drawn.
     - signoff/dac_core.toml (drc, lvs, row dac_unit_error, faults dac_quarter_swap and dac_quarter_length)
     - closed: the dac is drawn, and dac_core signs off with DRC, LVS, the extracted unit row and the layout fault
   * - R12
     - The noise ranking in the design notes came from the device-level entries of ngspice's integrated listing, which for the PSP MOS and the r3_cmc resistors carry the input-referred value of one of their own sources. At ss_hot those entries added to 4.2 mV against a total of 0.83 mV.
     - serious
     - Contributors are ranked from per-source entries summed in power per device, and a ranking stands only where the sum comes within 5 % of the listed total. The positive-noise checks read per-source sums.
     - tests/sh.test (a listing whose device entries disagree with their sources); sh_noise prints the sum against the total
     - closed
   * - R13
     - The frozen noise of the S/H was the loop amplifier that holds node x, through about 1.8 pF at x, and the output part was flicker noise of the output pair and the PMOS output mirror. The estimate read 71 to 128 nA.
     - fatal for model_sndr
     - Small capacitance at x, compensation away from x, no unsuppressed bias devices on the held voltage, a hold-node band no wider than acquisition needs, the largest pair overdrive, and gate area that keeps flicker below thermal noise in the output devices. S/H budget 25 nA.
     - row sh_noise at every corner, attempt 3 in the design notes
     - open: out of reach after three recorded attempts, 51.3 to 86.6 nA on the drawn core (sign-off run in a fresh clone, 2026-12-23); the floor at the sizes of attempt 3 is 18 to 31 nA
   * - R14
     - The noise band was chosen below what acquisition needs (f_n of 65 MHz at ss_hot settles one pole to 0.1 % in 27 ns).
     - serious
     - f_n follows from acquisition, the track response is shaped toward critical damping, and the budgets use f_n near 115 MHz.
     - sh_noise prints f_3dB and f_n beside the figure; row sh_acquisition
     - open: f_n is 82.3 to 184.7 MHz after acquisition attempt 4, and sh_acquisition reads 18.40, 19.89, 22.81 and 16.55 ns at tt, ss_cold, ss_hot and ff_cold (sign-off run in a fresh clone, 2026-12-23)
   * - R15
     - The SNDR budget left out the gain error shared by every stage, used the stretch linearity and ignored the smaller full scale at the slow corners.
     - serious
     - Budget lines for all three, the total checked at the lowest full scale, and the spread of the DAC unit budgeted at -5 %.
     - own rows dac_unit_current and full_scale_volts at every corner; model bench (not built yet)
     - open: both rows report at every corner; the DAC unit falls by 14 % at ss_hot, and the model is not built yet
   * - R16
     - sh_acq took its settled value from the end of the track phase that it judged, so a tail that never settles within the phase read as settled.
     - serious
     - The final value comes from the same input held through a long track phase in the same run.
     - tests/sh.test (a trace still creeping at the end of its phase reads as not settled); row sh_acquisition
     - closed for the bench, which also ends its judged window where the hold edge begins; the row reads 19.70 ns at tt and 20.44 to 23.67 ns at the other corners
   * - R17
     - The overload of sh_acq ended when track began, while in the pipeline the stale residue stays until the DAC of the stage before has switched.
     - serious
     - The overload of three times full scale lasts into track for the bit cell's strobe-to-DAC time at that corner.
     - row sh_acquisition at every corner
     - closed for the bench; the row misses at ss_cold, ss_hot and ff_cold
   * - R18
     - The residue was wrong in the pipeline at the slow corners (gain_trimmed -14.67 % at ss_cold), and the trim law broke at codes -16 and +4 at tt.
     - fatal for gain_trimmed
     - Every latch of the first-stage decks starts decided, and the code was chosen again at tt. The mirror input still cuts off below about -27 uA.
     - row gain_trimmed at every corner; trim bench and make trim-sweep
     - closed: the compression came from a metastable start of the first-stage decks, which now start from a transient power-up; gain_trimmed reads -0.091, +0.146, -0.071 and -0.053 % at tt, ss_cold, ss_hot and ff_cold with code +8, trim_best is met at tt, and make trim-sweep follows the square-root law within 0.14 % (sign-off run in a fresh clone, 2026-12-23 and make trim-sweep, 2026-12-23)
   * - R19
     - The 2x mirror had no matching budget (4 um2 devices, roughly 1 % of gain sigma a stage).
     - serious
     - First-stage gain sigma budgeted at 0.6 %, comparator, threshold and S/H offsets at 4 uA for 3 sigma, gain sigma of later stages reported.
     - own rows stage_gain_mismatch, threshold_upper_mismatch, threshold_lower_mismatch and mirror_mismatch
     - open: stage_gain_mismatch reads 1.81 % of sigma and the thresholds 9.07 and 9.45 uA for the mean plus 3 sigma; mirror_mismatch reads 0.72 % (sign-off run in a fresh clone, 2026-12-23)
   * - R20
     - CI took 41 minutes before the drawn core and the model bench were in it.
     - serious
     - .ci/run within 30 minutes on 8 cores with the drawn core's checks, sweeps as make targets with recorded results.
     - CI time in the README
     - open: .ci/run took 33.7 minutes on 2026-12-23 (see the README)
   * - R21
     - The leaf schematics were grids of devices with a label on every pin.
     - serious for hand-over
     - Devices placed by function with wires inside each function, labels between functions, a reason beside unusual sizes, and a PNG of each schematic in doc/.
     - reading of doc/*.png
     - closed for sh_core, sh_bias, mirror2x, dac and vi_out; the other cells follow when they are next changed
   * - R22
     - Whole-circuit cases that the project did not have: an overrange of twice full scale at ss_cold was not recovered in one sample, and a sine sample near a stage-1 threshold right after a 12 uA step read two codes low.
     - serious
     - Overrange of twice full scale recovered within one phase, and a late decision within 0.2 uA of a threshold still gives a settled residue, both shown by a first-stage bench at every corner.
     - bench recovery, own rows overrange_recovery and threshold_settling at every corner
     - open: the bench finds its levels in the run and reads 38.2, 71.4, 73.8 and 9.6 nA at tt, ss_cold, ss_hot and ff_cold with the DAC reference of a whole unit (sign-off run in a fresh clone, 2026-12-23), set by the first sample after +40 uA
   * - R23
     - The input regulation loop of mirror2x had no stability row.
     - serious
     - Locked row mirror_stability, loaded by the S/H output.
     - bench mirror_loop at every corner
     - closed (75.3 to 83.5 deg with the 60 uA input offset)
   * - R24
     - The locked S/H rows named cell sh, which became the SPICE level above sh_core and sh_bias, so sh_linearity, sh_acquisition, sh_noise and sh_stability were judged only by own stand-in rows.
     - serious
     - The locked table names sh_core in the four rows. The stand-in rows and their pending rows are gone. sh_noise carries the records of its three attempts and stands in pending as out of reach.
     - the locked rows sh_linearity, sh_acquisition, sh_noise and sh_stability at every corner; the S/H noise attempt records
     - closed: sh_linearity 0.0503 to 0.0596 %, sh_acquisition 16.55 to 22.81 ns (missed at ss_hot), sh_noise 51.3 to 86.6 nA (out of reach) and sh_stability 67.98 to 82.26 deg, each judged on the extracted sh_core (sign-off run in a fresh clone, 2026-12-23)
   * - R25
     - With reltol=1e-3 and trtol=20 the whole-circuit bench stopped with timestep too small at rst_n at ss_cold, ss_hot, ff 85 C 3.0 V and on a non-coherent sine at tt.
     - fatal (main function)
     - The whole-circuit bench keeps the default trtol and reltol=1e-3. The correction logic runs as gate-level Icarus d_cosim of the synthesised netlist behind bridges at the level shifters' outputs, every analog block in transistors, and make sim-transistor-logic runs the transistor logic at ss_cold.
     - rows function_typical and function at every corner
     - closed: faults = 0 at tt, ss_cold, ss_hot and ff_cold with the default trtol and reltol=1e-3, 17.8 minutes for the four corners side by side (sign-off run in a fresh clone, 2026-12-23)
   * - R26
     - The converter was not ready when the ramp started at 1.0 us. At ss_hot the vi output was still 12.9 uA off and the DAC unit still rising, and code 1 was missing.
     - serious
     - Own power-up row on bias_gen, opamp, vi_out, mirror2x and dac with their loads. The DAC reference is a whole unit at 20 uA, the bias_gen output gate line is faster, and vi's bias lines start faster. The ramp starts once the converter is ready.
     - own row converter_ready at every corner; row function
     - closed: converter_ready reads 1.67, 1.61, 1.85 and 1.52 us at tt, ss_cold, ss_hot and ff_cold (sign-off run in a fresh clone, 2026-12-23)
   * - R27
     - The first sample after a hard input overload read one code high at ss_cold, more than 2 uA of error from vi, whose nbias line the input edge kicks.
     - serious
     - vi recovers from either end of its input range within one sample to 20 nA.
     - own row vi_overload_recovery at every corner
     - open: vi_overload_recovery reads 3331, 2421, 3107 and 3845 nA at tt, ss_cold, ss_hot and ff_cold after three recorded attempts (sign-off run in a fresh clone, 2026-12-23)
   * - R28
     - The planted fault mirror_unit_width found no operating point at tt and was not caught.
     - serious
     - The first-stage decks take their operating point from a 6 us transient power-up with the clock held (ngspice optran alone), which depends on the circuit and not on the solver's path.
     - faults check of signoff run at every corner
     - closed: the planted fault is caught at every corner (faults check, sign-off run in a fresh clone, 2026-12-23)
   * - R29
     - Noise is three to four times each block's budget (S/H 51 to 87 nA, vi 26 to 40 nA, bit cell 31 to 35 nA on the drawn core).
     - fatal for model_sndr
     - Noise and matching by overdrive: devices that carry signal current at 0.6 V of overdrive or more, or degenerated by at least 20 kOhm, wider hold-node swing within the gates' window, no standing current beyond the range.
     - noise benches; row model_sndr
     - open: the redesign follows the model
   * - R30
     - Stage-1 gain sigma is 1.81 % against 0.6 %, and the thresholds' 3 sigma 7.9 and 8.2 uA against 4 uA.
     - serious
     - The same overdrive rule sets matching.
     - own mismatch rows
     - open: the redesign follows the model
   * - R31
     - A hold-node swing of +-0.2 V about 1.5 V leaves the window where both halves of the gates conduct at ss_cold.
     - serious
     - The hold nodes sit at the centre of the window and the swing widens only as far as the window and the charge-injection line allow.
     - row sh_linearity at ss_cold; held-offset DC sweep
     - open for noise: the hold nodes keep about +-0.1 V of swing and sh_linearity reads 0.0554 % at ss_cold (sign-off run in a fresh clone, 2026-12-23); the wider swing belongs to the noise redesign that follows the model
   * - R32
     - 0.6 V of overdrive on the S/H pairs does not fit the stack at 3.0 V.
     - fatal as first written
     - The pairs keep about 0.3 V, and the 0.6 V or 20 kOhm rule applies where a headroom table at ss_cold shows room. The S/H forecast of about 32 nA leaves 15 nA out of reach.
     - headroom at ss_cold; row sh_noise
     - open for noise: the pairs keep about 0.3 V of overdrive, and the rule for mirrors, sinks and sources is the noise redesign that follows the model; sh_noise stands as out of reach
   * - R33
     - The power-up row could not show that the converter is ready: bias_startup judges 1 %, and a settled value read while a tail moves is itself off.
     - serious
     - Every current into the signal within 20 nA (threshold sinks 0.5 uA) of its value at the operating point of the same netlist.
     - own row converter_ready
     - closed: the power-up bench takes its settled values from an operating point of the same netlist and judges each current from its last entry into the band
   * - R34
     - Starting the ramp once the converter is ready pushes the whole-circuit run past the CPU line of CI.
     - serious
     - 25 minutes a corner, the logic as gate-level d_cosim, both versions timed at ss_hot.
     - CI time in the README
     - open: the whole-circuit run takes 16 to 18 minutes a corner with the logic in Icarus, but .ci/run took 33.7 minutes (sign-off run in a fresh clone, 2026-12-23), with the trim bench and the planted fault as its tail (README, CPU time)
   * - R35
     - The input-overload row was ill defined: against its own repeat a slow tail reads small, and S/H1's own overrange error entered it.
     - serious
     - vi's own output current through an ammeter at the next three hold edges, against a run that never overloads, with the input returning 1 ns after the hold edge.
     - own row vi_overload_recovery
     - closed for the bench definition: the row compares with a run that never overloads
   * - R36
     - No document gave vcm's level or clk's swing, and model_sndr read as undecided.
     - serious
     - The README states both levels, and pending says the S/H noise alone holds model_sndr below 50 dB.
     - README
     - closed
