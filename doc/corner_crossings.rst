Corner crossings
================

The sign-off corners pair slow MOS with worst-case passives and fast MOS with best-case passives. The crossings below are the other combinations that the specification's ranges allow. Each block's shortest bench was run once at each of them with `signoff sim bench/crossings.toml BENCH --corner CORNER` on 2026-12-22. That configuration is not part of CI. The first five rows below were run when it used the schematics of every cell. sh_acq and gain were run on 2026-12-23, after sh_core and dac were given their layouts there, so they ran on the extracted core and dac, with the separate vref divider in sh_bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdda
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -20 C
     - bcs
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - -20 C
     - wcs

.. list-table::
   :header-rows: 1

   * - Block
     - Bench and figure
     - Limit
     - ff_hot_low
     - ss_cold_bcs
     - ff_cold_wcs
   * - bias_gen
     - bias_start.settle_us
     - max 2 us
     - 1.030
     - 0.812
     - 1.272
   * - vi
     - vi_loop.phase_margin_deg
     - min 60 deg
     - 88.1
     - 90.8
     - 81.8
   * - dac and bias_gen
     - unit.unit_ua
     - reported
     - 24.04
     - 25.35
     - 16.67
   * - transconductor range
     - unit.full_scale_v
     - reported
     - 0.602
     - 0.466
     - 0.407
   * - S/H
     - sh_loop.phase_margin_deg
     - min 60 deg
     - 74.8
     - 72.2
     - 74.3
   * - mirror2x
     - mirror_loop.phase_margin_deg
     - min 60 deg
     - 70.0
     - 73.1
     - 68.9
   * - S/H with bit cell 1
     - sh_acq.acquisition_ns
     - max 20 ns
     - 17.278
     - 20.617
     - 19.037
   * - first stage in the pipeline
     - gain.trimmed_pct (code +8)
     - +-0.3 %
     - -0.0822
     - +0.198
     - +0.781
   * - first stage in the pipeline
     - gain.untrimmed_pct
     - reported
     - -1.511
     - -1.241
     - -0.855

Every block works at every crossing. The DAC unit current reaches its lowest value of the project at ff_cold_wcs (16.67 uA, -17 % from tt), where fast MOS meet high resistors, below the 17.20 uA of ss_hot. The design notes discuss that spread.

Two rows miss at a crossing. sh_acq reads 20.617 ns at ss_cold_bcs, and its waveform was not read. The trimmed gain reads +0.781 % at ff_cold_wcs, so the code chosen at tt does not hold there. A DC copy of the mm_stage deck moves the static gain by only -0.04 and +0.04 % between the bcs and wcs resistors at tt, so the miss is dynamic. With the 10 pF trial capacitor on the DAC gate line in the circuit (design notes, DAC gate line decoupled, not kept), the schematic of every cell read +0.458, +0.940 and +1.442 % at the crossings, and +0.558 % at ss_cold against +0.128 % for the extracted core (2026-12-22), so a crossing judged on the schematic reads about 0.4 % high. Both misses stand in signoff/pending.
