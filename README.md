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

Figures of the whole `signoff run` of every configuration in signoff/, made by .ci/run in a fresh clone with an empty HOME (ngspice 45, 2026-12-22). sh_core and dac are their extracted layouts (capacitance only, parallel fingers of sh_core merged), and every other cell is its schematic with estimated wire loads. The mismatch rows come from the same benches run with `signoff sim` after that run, because their sweep was widened for S/H offsets beyond 5 uA. The verdict is SIGNOFF OPEN for gyron and sh_core, and SIGNOFF PASS for dac_core. Only a run whose last line is SIGNOFF PASS is signed off. Every miss stands in signoff/pending with its reason.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|---|
| function_typical, function | adc.faults | max 0 | 0 | 1 | 0 | 0 | met at tt, ss_hot, ff_cold; missed at ss_cold (latency marker one code low) |
| sh_linearity (own stand-in sh_core_linearity) | sh_lin.deviation_pct | max 0.1 % (stretch 0.05) | 0.0467 | 0.0535 | 0.0791 | 0.0408 | met on the drawn core; the locked row is not measured (cell sh, see pending) |
| sh_acquisition (sh_core_acquisition) | sh_acq.acquisition_ns | max 20 ns | 23.54 | 23.35 | 23.21 | 23.87 | missed: not settled within the track phase |
| sh_noise (sh_core_noise), estimate | sh_noise.input_na | max 15 nA | 55.9 | 50.4 | 44.3 | 71.2 | missed; schematic figures, the bench stops on the drawn core |
| sh_stability (sh_core_stability) | sh_loop.phase_margin_deg | min 60 deg | 70.03 | 70.29 | 75.46 | 63.75 | met on the drawn core |
| vi_stability | vi_loop.phase_margin_deg | min 60 deg | 93.14 | 95.05 | 94.03 | 68.92 | met |
| mirror_stability | mirror_loop.phase_margin_deg | min 60 deg | 68.27 | 68.30 | 65.76 | 67.79 | met |
| dac_mismatch | dac_mm.unit_error_pct | sigma max 0.1 % | 0.0618 | | | | met (50 samples, drawn dac) |
| gain_trimmed | gain.trimmed_pct | +-0.3 % | -0.0757 | +0.2244 | -0.1883 | -0.1157 | met, code +9 |
| gain_untrimmed | gain.untrimmed_pct | reported | -1.754 | -1.517 | -1.855 | -1.802 | reported |
| bitblock_current | supply.idd_ma | max 3.2 mA | 1.352 | | | | met |
| bias_startup | bias_start.settle_us | max 2 us | 1.124 | 1.079 | 1.237 | 1.006 | met |
| trim_best (own) | trim.neighbours_better | max 0 | 0 | | | | met: -0.076 % at +9, -0.260 % at +8, +0.109 % at +10 |
| stage_gain_mismatch (own) | mm_stage.gain_pct | sigma max 0.6 % | 2.34 | | | | missed (30 samples) |
| threshold_upper_mismatch, threshold_lower_mismatch (own) | mm_stage.*_offset_ua | 3 sigma max 4 uA | 6.73, 6.52 | | | | missed (30 samples) |
| mirror_mismatch (own) | mirror_mm.gain_error_pct | sigma, reported | 1.15 | | | | reported (30 samples) |
| overrange_recovery, threshold_settling (own) | recovery.* | max 20 nA | | | | | no figure yet |
| vi_noise (own), estimate | vi_noise.input_na | reported, budget 8 nA | 25.0 | 22.2 | 20.5 | 30.8 | reported |
| bit_noise (own), estimate | bit_noise.input_na | reported, budget 10 nA | 27.6 | 25.4 | 29.3 | 26.7 | reported |
| dac_unit_current (own) | unit.unit_ua | reported | 20.07 | 17.47 | 17.20 | 24.06 | reported |
| full_scale_volts (own) | unit.full_scale_v | reported | 0.502 | 0.426 | 0.577 | 0.443 | reported |
| dac_unit_error (dac_core, own) | dac_error.worst_error_pct | max 0.05 % | 0.00026 | 0.00001 | 0.00018 | 0.00054 | met, DRC clean, LVS matched |
| sh_core_static_linearity (sh_core, own) | sh_core_static.deviation_pct | max 0.05 % | 0.0099 | 0.0190 | 0.0248 | 0.0267 | read on the schematic of sh_bias (pending); DRC clean, LVS matched |
| model_agreement, model_sndr | model.* | max 0.1 %, min 50 dB | | | | | not built |
| logic_bench, logic_reset, flow_* | logic.*, flow.* | max 0, min 0 ns | | | | | not built |

The committed trim code is +9 (design/trim_code.spice), chosen at tt with the trim bench, which compares it with codes +8 and +10. The span of the trim over all 32 codes is read by `make trim-sweep`, which was not run for this circuit. sh_core_static_linearity figures come from the drawn core's own configuration in an earlier run of the same day.

## Full scale

The converter's full scale is one DAC unit current. In volts it is the input against vcm that gives that current out of the transconductor (bench unit, same run).

| Corner | DAC unit | Full scale |
|---|---|---|
| tt | 20.07 uA | +-0.502 V |
| ss_cold | 17.47 uA | +-0.426 V |
| ss_hot | 17.20 uA | +-0.577 V |
| ff_cold | 24.06 uA | +-0.443 V |

## Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells into build/netlist, maps the correction logic onto sg13g2_stdcell (build/logic/correct_2.spice), draws sh_core and dac in Magic (build/layout) and extracts sh_core for simulation |
| `make sim` | runs the whole circuit at tt and prints its codes |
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
| Tcl | 8.6 with tcltest | measurement procs, post scripts, tests, layout scripts, netlist conversion |
| IHP SG13G2 PDK | 0.3.0 in $PDK_ROOT | models, xschem symbols, device generators, standard cells |
| GNU make | 4.4 | build |

## CPU time

.ci/run in a fresh clone on 8 cores took 81 minutes on 2026-12-22 and ended in SIGNOFF FAIL for gyron, against the aim of 30 minutes; the items that failed there stand in signoff/pending of this commit, which was not run whole again. The whole-circuit bench took about 40 minutes a corner in that run, against 15 minutes at the first landing, and about 37 minutes in runs with four other simulations beside it. A run of the first-landing netlists on the same machine did not finish in 15 minutes either, so most of the change lies with the machine rather than the circuit, and the 20-minute budget of the whole-circuit run is missed. The gain bench took about 15 minutes a corner (two transients) and the trim bench about 20 minutes (three). The S/H benches on the drawn core took 10 to 15 minutes for sh_lin and 5 to 10 minutes for sh_acq, and the mismatch benches under two minutes each on 6 cores. signoff starts the benches in the order of signoff/gyron.toml, so the four gain runs waited for free cores behind the four whole-circuit runs.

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
