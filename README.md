# GYRON

GYRON is a 10-bit, 20 MS/s current-mode pipeline ADC front end for a video-processing chip on IHP SG13G2. It carries the 1.5-bit bit block of "A Current-Mode Bit-Block Circuit Applicable to Low-Voltage, Low-Power Pipeline Video-Speed A/D Converters" (Sugimoto, Tokito, Kakitani and Seta), a differential current sample-and-hold followed by a 1.5-bit bit cell, to sg13_hv MOS at 3.3 V. Full scale is +-20 uA at the S/H input.

The signed-off circuit is a 3-bit demonstrator in transistors: an on-chip input transconductor on rsil, two 1.5-bit bit blocks and a 1-bit block, with alignment and 1.5-bit digital correction in sg13g2_stdcell at 1.2 V. The core of the S/H (sh_core) and the DAC are drawn in Magic and simulated from their extracted layouts in every bench. The 10-bit converter (nine 1.5-bit blocks and a 1-bit block) is to be a real-number model whose parameters come from the transistor blocks at each corner.

```
 vin --50R--> [vi: opamp + vi_out, rsil] --> [S/H1]-[bit cell 1] --> [S/H2]-[bit cell 2] --> [S/H3]-[comparator]
                                                       | lo1 hi1                | lo2 hi2                 | bit3
 clk --50R--> [clkgen] phi1 phi2 stb1 stb2             v                        v                         v
 [bias_gen] 10 uA to every block             [level_down x6] --> [correct: alignment and correction, 1.2 V] --> code[2:0]
```

clk is a full-swing clock from 0 V to vdda. A clock at the 1.2 V logic level does not switch clkgen.

Each S/H is sh_core (pairs, cascodes, converter and output mirrors, sampling switches, hold capacitors, drawn) and sh_bias (bias, trim and decoupling, schematic), joined by the SPICE level design/sh.spice. The bit cell is mirror2x, two comparators and the dac (drawn).

## Results

Figures of the `signoff run` of each configuration made by .ci/run in a fresh clone with an empty HOME (ngspice 45, 2026-12-23, commit "measure::value_at and its tests go, because no bench calls it; the overload post prints the same figure on the sign-off run's folder"). It ended with exit 0: SIGNOFF OPEN for gyron and sh_core, SIGNOFF PASS for dac_core. The run before it, on the commit "vi_overload_recovery pending with its three attempts; converter_ready met; longest own benches first; sh_acq starts from a transient power-up, recovery keeps the solver's point", gave the same figures in every row. sh_core and dac are their extracted layouts (capacitance only, parallel fingers of sh_core merged), and every other cell is its schematic with estimated wire loads. Only a run whose last line is SIGNOFF PASS is signed off. Every miss stands in signoff/pending with its reason.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|---|
| function_typical, function | adc.faults, logic gate-level in Icarus | max 0 | 0 | 0 | 0 | 0 | met at every corner (gate-level logic in Icarus) |
| sh_linearity | sh_lin.deviation_pct | max 0.1 % (stretch 0.05) | 0.0503 | 0.0554 | 0.0596 | 0.0523 | met on the drawn core |
| sh_acquisition | sh_acq.acquisition_ns | max 20 ns | 18.40 | 19.89 | 22.81 | 16.55 | met except at ss_hot (pending) |
| sh_noise, estimate | sh_noise.input_na | max 15 nA | 66.1 | 58.1 | 51.3 | 86.6 | missed, out of reach after three recorded attempts (pending) |
| sh_stability | sh_loop.phase_margin_deg | min 60 deg | 75.58 | 75.83 | 82.26 | 67.98 | met |
| vi_stability | vi_loop.phase_margin_deg | min 60 deg | 97.20 | 100.67 | 97.72 | 62.03 | met |
| mirror_stability | mirror_loop.phase_margin_deg | min 60 deg | 79.90 | 81.41 | 83.46 | 75.29 | met |
| dac_mismatch | dac_mm.unit_error_pct | sigma max 0.1 % | 0.0645 |  |  |  | met (50 samples, drawn dac) |
| gain_trimmed | gain.trimmed_pct | +-0.3 % | -0.091 | 0.146 | -0.071 | -0.053 | met, code +8 |
| gain_untrimmed | gain.untrimmed_pct | reported | -1.669 | -1.482 | -1.626 | -1.654 | reported |
| bitblock_current | supply.idd_ma | max 3.2 mA | 1.593 |  |  |  | met |
| bias_startup | bias_start.settle_us | max 2 us | 0.871 | 0.896 | 1.025 | 0.751 | met |
| converter_ready (own) | powerup.ready_us | max 2 us | 1.671 | 1.612 | 1.846 | 1.515 | met |
| vi_overload_recovery (own) | vi_overload.error_na | max 20 nA | 3331 | 2421 | 3107 | 3845 | missed after three recorded attempts (pending) |
| trim_best (own) | trim.neighbours_better | max 0 | 0 |  |  |  | met, codes +7 and +9 are worse than +8 |
| stage_gain_mismatch (own) | mm_stage.gain_pct | sigma max 0.6 % | 1.81 |  |  |  | missed (30 samples, pending) |
| threshold_upper_mismatch (own) | mm_stage.upper_offset_ua | 3 sigma max 4 uA | 9.07 |  |  |  | missed (30 samples, pending), mean plus 3 sigma |
| threshold_lower_mismatch (own) | mm_stage.lower_offset_ua | 3 sigma max 4 uA | 9.45 |  |  |  | missed (30 samples, pending), mean plus 3 sigma |
| mirror_mismatch (own) | mirror_mm.gain_error_pct | sigma, reported | 0.72 |  |  |  | reported (30 samples) |
| overrange_recovery (own) | recovery.overrange_na | max 20 nA | 38.2 | 71.4 | 73.8 | 9.6 | missed except at ff_cold (pending) |
| threshold_settling (own) | recovery.threshold_na | max 20 nA | 38.2 | 71.4 | 73.8 | 9.6 | missed except at ff_cold (pending) |
| vi_noise (own), estimate | vi_noise.input_na | reported, budget 8 nA | 32.7 | 28.3 | 26.6 | 40.9 | reported |
| bit_noise (own), estimate | bit_noise.input_na | reported, budget 10 nA | 34.1 | 31.1 | 35.0 | 33.7 | reported |
| dac_unit_current (own) | unit.unit_ua | reported | 20.05 | 17.45 | 17.18 | 24.03 | reported |
| full_scale_volts (own) | unit.full_scale_v | reported | 0.501 | 0.425 | 0.575 | 0.442 | reported |
| sh_core_static_linearity (sh_core) | sh_core_static.deviation_pct | max 0.05 % | 0.0186 | 0.0245 | 0.0124 | 0.0411 | met on the schematic (pending, see below) |
| dac_unit_error (dac_core) | dac_error.worst_error_pct | max 0.05 % | 0.00010 | 0.00005 | 0.00030 | 0.00035 | met |
| model_agreement | model.residue_error_pct | max 0.1 % | | | | | not built (pending) |
| model_sndr | model.sndr_db | min 50 dB | | | | | not built; the S/H noise estimate alone already holds the SNDR below 50 dB at every corner (pending) |
| logic_bench, logic_reset, flow_* | logic.*, flow.* | max 0, min 0 ns | | | | | not built (pending) |

adc.faults comes from the whole circuit in transistors with the correction logic as its synthesised sg13g2_stdcell gate-level netlist in Icarus Verilog (ngspice d_cosim). Bridges at the level shifters' outputs switch at vddd/2 and load the shifters with the cells' input pin capacitance from the kit's Liberty at each logic supply. The ramp starts after 40 cycles (2.0 us), once the converter is ready at every corner (converter_ready). `make sim-transistor-logic` runs the same bench with the logic in transistors at ss_cold, outside CI; a by-hand copy of that run read faults = 0 in 28.6 minutes (2026-12-23, before the power-up changes).

The planted fault mirror_unit_width moves gain_trimmed outside +-0.3 % at every corner and is caught (faults check of the same run). The first-stage gain, trim and supply decks and sh_acq take their operating point from a 6 us transient power-up with the clock held, so signoff notes that their operating point came from ngspice's transient fallback. The recovery deck keeps the solver's own point (design notes, First-stage operating point from a power-up).

The committed trim code is +8 (design/trim_code.spice). `make trim-sweep` reads codes -16, +4 and +15 at -4.794, -0.917 and +1.115 % against -4.851, -0.868 and +1.256 % by the square-root law (tt, 2026-12-23, design notes, Trim law over the span).

sh_core_static_linearity (sh_core.toml) is read on the schematic, because the bench biases the core through sh_bias, which is not drawn, so the row stays pending.

## Full scale

The converter's full scale is one DAC unit current. In volts it is the input against vcm that gives that current out of the transconductor (bench unit, same run). vcm is driven at 1.0 V. At 1.5 V the transconductor does not reach positive full scale at the slow corners, and at 1.65 V not at typical.

| Corner | DAC unit | Full scale |
|---|---|---|
| tt | 20.05 uA | +-0.501 V |
| ss_cold | 17.45 uA | +-0.425 V |
| ss_hot | 17.18 uA | +-0.575 V |
| ff_cold | 24.03 uA | +-0.442 V |

## Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells into build/netlist, maps the correction logic onto sg13g2_stdcell (build/logic/correct_2.spice, and for Icarus build/logic/correct_2.vvp with the cells' input pin loads in build/logic/correct_2_pins.spice), draws sh_core and dac in Magic (build/layout) and extracts sh_core for simulation |
| `make sim` | runs the whole circuit at tt and prints its codes |
| `make sim-transistor-logic` | runs the whole circuit at ss_cold with the correction logic in transistors in place of Icarus, outside CI |
| `make check` | the test command: the Tcl tests, then `signoff run` on every configuration in signoff/ |
| `make trim-sweep` | the first-stage gain at trim codes -16, +4 and +15 against the square-root law, outside CI |
| `make plots` | the pictures of the layouts and of the redrawn schematics in doc/ |

CI (`.ci/run`) installs its Debian packages, checks the tools of the machine image, prints signoff/pending and runs `make check`.

## Tools

| Tool | Version used | Use |
|---|---|---|
| signoff | as installed in /opt/signoff | sign-off of every row; only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on signoff/pending |
| ngspice | 45 | every bench |
| xschem | 3.4.7 | netlists and pictures of the leaf cells |
| Magic | 8.3 | layout of sh_core and dac, extraction |
| KLayout | 0.30 (Python module in $PYTHON_EXE) | EXTBlock layer over rppd, layout pictures |
| ImageMagick | 7.1 | schematic pictures |
| Yosys | 0.69 with read_slang | synthesis of logic/correct.sv |
| Icarus Verilog | 13.0 | gate-level correction logic in the whole-circuit bench (ngspice d_cosim) |
| Tcl | 8.6 with tcltest | measurement procs, post scripts, tests, layout scripts, netlist conversion |
| IHP SG13G2 PDK | 0.3.0 in $PDK_ROOT | models, xschem symbols, device generators, standard cells |
| GNU make | 4.4 | build |

## CPU time

.ci/run in a fresh clone on 8 cores took 33.7 minutes on 2026-12-23 (the run of the results above), against the aim of 30 minutes. The run before it, with the same benches, took 38.5 minutes. The last .ci/run in a fresh clone, on the commit "README states the levels of vcm and clk; model_sndr's pending reason and README row say the S/H noise already holds it below 50 dB" (2026-12-23), took 41.6 minutes with the same benches and the same figures: the sign-off log gives 1941 s for the spec check and 530 s for the faults check. Every bench of that run ended later than in the run of the table below, and the cause is not established. make check runs the three configurations side by side, so dac_core and sh_core finish within the first minutes of gyron. The times in gyron, from the run folders:

| Part | Runs | From start of gyron | Wall time |
|---|---|---|---|
| whole circuit (adc) | 4 corners at once | 0 | 14.6 minutes |
| sh_lin | 4 corners | 0 | 5.7 minutes |
| gain | 4 corners | 7.8 minutes | 7.0 minutes |
| trim | 1 run of three codes | 14.1 minutes | 11.2 minutes |
| recovery | 4 corners | 14.1 minutes | 4.6 minutes |
| vi_overload | 4 corners | 14.6 minutes | 6.4 minutes |
| planted fault (gain at 4 corners) | after every bench | 25.3 minutes | 8.0 minutes |

signoff starts the benches in the order of the rows of the locked table and then of the project's own rows, so the trim bench, the longest own one, begins only when every bench of a locked row has started, and its three codes run one after another. The benches of gyron used 161 core-minutes: adc 54, gain 26, sh_lin 21, recovery 16, vi_overload 13, trim 11, sh_acq 9 and the others 11. On 8 cores that is at least 20 minutes, and the planted fault reruns the gain bench at every corner after the benches (8.0 minutes), so the run cannot come within 30 minutes by the order of the benches alone. The gain and trim benches as command benches that run their codes side by side would halve the fault check and shorten the trim tail. That was not built.

## Files

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells with symbols, the SPICE levels above them (sh, vi, bitcell, bitblock, bitblock1, adc3), trim_code.spice and picture.tcl for the schematic pictures |
| layout/ | Magic Tcl scripts of sh_core and dac, their drawing procs, the EXTBlock step, the finger merge and the layout pictures |
| bench/ | ngspice decks, one per bench, the shared first-stage fixture, post scripts in bench/post, measurement procs in bench/lib, and crossings.toml for the crossing corners outside CI |
| logic/ | correct.sv, the Yosys script, the Verilog-to-SPICE conversion, the cells' pin loads for the bridges and the d_cosim wrapper |
| signoff/ | gyron.toml, the locked gyron.limits.toml, sh_core.toml, dac_core.toml and the pending list |
| doc/ | design review, design notes, corner crossings, records of the S/H noise attempts, pictures of the layouts and the redrawn schematics |
| tests/ | tcltest files, own inputs in tests/cases and planted faults |
