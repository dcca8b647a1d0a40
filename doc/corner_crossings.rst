Corner crossings
================

The sign-off corners pair slow MOS with worst-case passives and fast MOS with best-case passives. The crossings below are the other combinations that the specification's ranges allow. Each block's shortest bench was run once at each of them with `signoff sim bench/crossings.toml BENCH --corner CORNER` on 2026-12-22. That configuration uses the schematics of every cell, sh_core and dac included, and is not part of CI.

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

Every block that was run works at every crossing, and every limit holds. The DAC unit current reaches its lowest value of the project at ff_cold_wcs (16.67 uA, -17 % from tt), where fast MOS meet high resistors, below the 17.20 uA of ss_hot. The design notes discuss that spread.

sh_acq and gain, the shortest benches of the S/H's acquisition and of the first stage in the pipeline, were not run at the crossings. They stand in signoff/pending.
