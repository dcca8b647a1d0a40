# GYRON

GYRON is a 10-bit, 20 MS/s current-mode pipeline ADC front end for a video-processing chip on IHP SG13G2. It carries the 1.5-bit bit block of "A Current-Mode Bit-Block Circuit Applicable to Low-Voltage, Low-Power Pipeline Video-Speed A/D Converters" (Sugimoto, Tokito, Kakitani and Seta), a differential current sample-and-hold followed by a 1.5-bit bit cell, to sg13_hv MOS at 3.3 V. Full scale is +-20 uA at the S/H input.

The signed-off circuit is a 3-bit demonstrator in transistors: an on-chip input transconductor on rsil, two 1.5-bit bit blocks and a 1-bit block, with alignment and 1.5-bit digital correction in sg13g2_stdcell at 1.2 V. The core of the S/H (sh_core) and the DAC are drawn in Magic and simulated from their extracted layouts in every bench. The 10-bit converter (nine 1.5-bit blocks and a 1-bit block) is to be a real-number model whose parameters come from the transistor blocks at each corner.

```
 vin --50R--> [vi: opamp + vi_out, rsil] --> [S/H1]-[bit cell 1] --> [S/H2]-[bit cell 2] --> [S/H3]-[comparator]
                                                       | lo1 hi1                | lo2 hi2                 | bit3
 clk --50R--> [clkgen] phi1 phi2 stb1 stb2             v                        v                         v
 [bias_gen] 10 uA to every block             [level_down x6] --> [correct: alignment and correction, 1.2 V] --> code[2:0]
```

Each S/H is sh_core (pairs, cascodes, converter and output mirrors, sampling switches, hold capacitors, drawn) and sh_bias (bias, trim and decoupling, schematic), joined by the SPICE level design/sh.spice. The bit cell is mirror2x, two comparators and the dac (drawn).

## Results

Figures of the `signoff run` of gyron.toml made by .ci/run in a fresh clone with an empty HOME (ngspice 45, 2026-12-23, commit "Pending after the sign-off run: function stops at ss_cold and ss_hot, the planted fault at tt without an operating point; crossing dates; notes on the whole-circuit stops"). sh_core and dac are their extracted layouts (capacitance only, parallel fingers of sh_core merged), and every other cell is its schematic with estimated wire loads. The mismatch sigmas are computed from the samples that the run printed. Only a run whose last line is SIGNOFF PASS is signed off. Every miss stands in signoff/pending with its reason.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|---|
| function_typical, function | adc.faults | max 0 | 0 | no figure | no figure | 0 | met at tt and ff_cold; at ss_cold and ss_hot the run stops with timestep too small (pending) |
| sh_linearity (own stand-in sh_core_linearity) | sh_lin.deviation_pct | max 0.1 % (stretch 0.05) | 0.0503 | 0.0555 | 0.0596 | 0.0525 | met on the drawn core; the locked row is not measured (cell sh, see pending) |
| sh_acquisition (sh_core_acquisition) | sh_acq.acquisition_ns | max 20 ns | 18.40 | 19.90 | 22.81 | 16.55 | met except at ss_hot |
| sh_noise (sh_core_noise), estimate | sh_noise.input_na | max 15 nA | 66.1 | 58.1 | 51.3 | 86.6 | missed, on the drawn core |
| sh_stability (sh_core_stability) | sh_loop.phase_margin_deg | min 60 deg | 75.58 | 75.83 | 82.26 | 67.98 | met on the drawn core |
| vi_stability | vi_loop.phase_margin_deg | min 60 deg | 97.83 | 101.39 | 98.19 | 63.77 | met |
| mirror_stability | mirror_loop.phase_margin_deg | min 60 deg | 79.90 | 81.41 | 83.46 | 75.29 | met |
| dac_mismatch | dac_mm.unit_error_pct | sigma max 0.1 % | 0.0618 | | | | met (50 samples, drawn dac) |
| gain_trimmed | gain.trimmed_pct | +-0.3 % | -0.034 | +0.204 | +0.007 | -0.023 | met, code +8 |
| gain_untrimmed | gain.untrimmed_pct | reported | -1.530 | -1.347 | -1.484 | -1.529 | reported |
| bitblock_current | supply.idd_ma | max 3.2 mA | 1.582 | | | | met |
| bias_startup | bias_start.settle_us | max 2 us | 1.124 | 1.079 | 1.237 | 1.006 | met |
| trim_best (own) | trim.neighbours_better | max 0 | 0 | | | | met, codes +7 and +9 are worse than +8 |
| stage_gain_mismatch (own) | mm_stage.gain_pct | sigma max 0.6 % | 1.81 | | | | missed (30 samples) |
| threshold_upper_mismatch, threshold_lower_mismatch (own) | mm_stage.*_offset_ua | 3 sigma max 4 uA | 7.92, 8.18 | | | | missed (30 samples) |
| mirror_mismatch (own) | mirror_mm.gain_error_pct | sigma, reported | 0.72 | | | | reported (30 samples) |
| overrange_recovery (own) | recovery.overrange_na | max 20 nA | 112.3 | 134.5 | 159.4 | 68.2 | missed |
| threshold_settling (own) | recovery.threshold_na | max 20 nA | 112.3 | 134.5 | 159.4 | 68.2 | missed |
| vi_noise (own), estimate | vi_noise.input_na | reported, budget 8 nA | 32.0 | 27.7 | 26.1 | 40.2 | reported |
| bit_noise (own), estimate | bit_noise.input_na | reported, budget 10 nA | 34.0 | 31.1 | 34.9 | 33.6 | reported |
| dac_unit_current (own) | unit.unit_ua | reported | 20.07 | 17.47 | 17.20 | 24.06 | reported |
| full_scale_volts (own) | unit.full_scale_v | reported | 0.501 | 0.426 | 0.576 | 0.442 | reported |
| model_agreement, model_sndr | model.* | max 0.1 %, min 50 dB | | | | | not built |
| logic_bench, logic_reset, flow_* | logic.*, flow.* | max 0, min 0 ns | | | | | not built |

The committed trim code is +8 (design/trim_code.spice). The gain bench reads it at every corner, and the trim bench compares it with codes +7 and +9 at tt. The span of the trim over all 32 codes is read by `make trim-sweep`, which was not run for this circuit. The planted fault mirror_unit_width moves gain_trimmed to about -2.1 to -2.4 % at ss_cold, ss_hot and ff_cold, but its run at tt finds no operating point, so signoff does not count it as caught (pending).

## Full scale

The converter's full scale is one DAC unit current. In volts it is the input against vcm that gives that current out of the transconductor (bench unit, same run).

| Corner | DAC unit | Full scale |
|---|---|---|
| tt | 20.07 uA | +-0.501 V |
| ss_cold | 17.47 uA | +-0.426 V |
| ss_hot | 17.20 uA | +-0.576 V |
| ff_cold | 24.06 uA | +-0.442 V |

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

.ci/run in a fresh clone on 8 cores took 41.6 minutes on 2026-12-23 (commit "Separate vref divider in sh_bias, four-unit sinks in vi_out, recovery bench on DC threshold points, crossings of sh_acq and gain on the extracted core, pending and notes"), against the aim of 30 minutes. That run ended in SIGNOFF FAIL for gyron on the faults check alone, because the planted fault's gain run at tt found no operating point, and make stopped before sh_core.toml. The next commit put that fault and the whole-circuit stops in signoff/pending, and .ci/run on it took 32.3 minutes and ended with exit 0: SIGNOFF PASS for dac_core, and SIGNOFF OPEN for gyron and for sh_core (DRC clean, LVS matched). The commits after it change only README.md, the reasons in signoff/pending and the design notes, and were not run through .ci/run. The slowest parts were the whole-circuit bench (about 13 to 15 minutes a corner where it completes), the recovery bench (6 to 8 minutes a corner under the load of the run, after its threshold search became DC sweeps, against about 20 minutes before), the trim bench (about 8 minutes for three transients), the gain bench (about 7 minutes a corner) and the planted fault, which reruns the gain bench at every corner after the benches (8.4 minutes). signoff starts the benches in the order of the rows of the locked table and then of the project's own rows, so the trim bench begins last.

## Files

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells with symbols, the SPICE levels above them (sh, vi, bitcell, bitblock, bitblock1, adc3), trim_code.spice and picture.tcl for the schematic pictures |
| layout/ | Magic Tcl scripts of sh_core and dac, their drawing procs, the EXTBlock step, the finger merge and the layout pictures |
| bench/ | ngspice decks, one per bench, the shared first-stage fixture, post scripts in bench/post, measurement procs in bench/lib, and crossings.toml for the crossing corners outside CI |
| logic/ | correct.sv, the Yosys script and the Verilog-to-SPICE conversion |
| signoff/ | gyron.toml, the locked gyron.limits.toml, sh_core.toml, dac_core.toml and the pending list |
| doc/ | design review, design notes, corner crossings, pictures of the layouts and the redrawn schematics |
| tests/ | tcltest files, own inputs in tests/cases and planted faults |
