Design review
=============

The architecture was reviewed before design work by reviewers who saw only the specification and the plan. They worked concrete cases by hand and reported faults that they could show. A second reading of the plan added cases S1 to S5. Each row gives the failing case, its severity, the change made and the test or run that covers it. Status is the state of the covering check in the current design, not of the plan.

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
     - sh_linearity met at ss_cold (0.0551 %); gain_trimmed missed at ss_cold on residue settling, not on headroom
   * - R3
     - Degeneration flattened the trim law to about +-0.3 % over 32 codes.
     - serious
     - Square-law pairs keep the square-root gain law, -3.25 % to +2.96 %.
     - trim bench at codes -16 and +15 at tt; row gain_trimmed
     - open: codes +5, +6 and +15 follow the law, but -16 and +4 read -12 % and -17 % in the pipeline
   * - R4
     - A +-0.45 V hold-node swing turned one half of each transmission gate off and bent the feed-through with the signal (0.27 %).
     - serious
     - About +-0.1 V of hold-node swing, inside the window where both halves conduct.
     - row sh_linearity at ss_cold
     - closed (0.0551 % at ss_cold)
   * - R5
     - The S/H noise budget did not close, and integrating to (pi/2) f_3dB counted only 64 % of the noise frozen on the hold capacitors.
     - fatal for the row
     - Two-part estimate (frozen part over its full band, output part to (pi/2) f_3dB). The analysis gives 20 to 27 nA, so sh_noise stays pending until three recorded attempts confirm it.
     - bench sh_noise at every corner; tests/measure.test (noise integration)
     - open, attempt 1 recorded in the design notes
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
     - open: 21.08 ns at ss_hot
   * - R9
     - The CPU caps did not add up to the 30-minute aim of CI.
     - serious
     - A 50-cycle whole-circuit run, the other benches under 12 minutes per corner, real times recorded.
     - CPU times in the README
     - open: the whole circuit takes 14 to 16 minutes a corner, the other benches about 32 minutes at tt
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
     - open: -12.37 % at -16 and +1.72 % at +15
   * - S1
     - A constant-gm bias follows 1/(mobility R^2), so the 20 uA DAC unit spans about 15 to 26 uA over temperature and the S/H tail nearly steers fully at -20 C. Block benches fed with an ideal 10 uA hid it.
     - serious
     - bias_gen is designed for a flat output current over temperature (resistor coefficient against mobility), and every block bench takes its bias from bias_gen.
     - block benches with bias_gen at every corner; own row dac_unit_current at every corner
     - open: flat over temperature (10.15 to 10.08 uA at tt), but the DAC unit spans 17.2 to 24.1 uA over the resistor corners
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
     - model bench (not built yet); row model_sndr
     - open
   * - S5
     - The DAC layout had no configuration of kind analog, so a swapped quarter or a spacing error in the common centroid would land.
     - serious
     - signoff/dac_core.toml of kind analog with DRC, LVS, extraction and a row on the extracted unit currents, pending until the DAC is drawn.
     - signoff/pending (dac_layout)
     - open, not built yet
