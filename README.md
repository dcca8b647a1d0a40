# GYRON

GYRON is a 10-bit, 20 MS/s current-mode pipeline ADC front end for a video-processing chip on IHP SG13G2. It carries the 1.5-bit bit block of "A Current-Mode Bit-Block Circuit Applicable to Low-Voltage, Low-Power Pipeline Video-Speed A/D Converters" (Sugimoto, Tokito, Kakitani and Seta), a differential current sample-and-hold followed by a 1.5-bit bit cell, to sg13_hv MOS at 3.3 V. Full scale is +-20 uA at the S/H input.

The signed-off circuit is a 3-bit demonstrator in transistors: an on-chip input transconductor on rsil, two 1.5-bit bit blocks and a 1-bit block, with alignment and 1.5-bit digital correction in sg13g2_stdcell at 1.2 V. The 10-bit converter (nine 1.5-bit blocks and a 1-bit block) is to be a real-number model whose parameters come from the transistor blocks at each corner.

```
 vin --50R--> [vi: opamp + vi_out, rsil] --> [S/H1]-[bit cell 1] --> [S/H2]-[bit cell 2] --> [S/H3]-[comparator]
                                                       | lo1 hi1                | lo2 hi2                 | bit3
 clk --50R--> [clkgen] phi1 phi2 stb1 stb2             v                        v                         v
 [bias_gen] 10 uA to every block             [level_down x6] --> [correct: alignment and correction, 1.2 V] --> code[2:0]
```

## Results

Figures of the last whole `signoff run signoff/gyron.toml`, made by .ci/run in a fresh clone (schematic netlists with estimated wire loads, ngspice 45, 2026-12-21). No block is drawn yet, so no figure is from an extracted layout. The verdict of that run is SIGNOFF OPEN: every miss stands in signoff/pending with its reason.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|---|
| function_typical, function | adc.faults | max 0 | 0 | 0 | 0 | 0 | met |
| sh_linearity | sh_lin.deviation_pct | max 0.1 % (stretch 0.05) | 0.0477 | 0.0551 | 0.0874 | 0.0241 | met, stretch missed at ss corners |
| sh_acquisition | sh_acq.acquisition_ns | max 20 ns | 14.79 | 17.05 | 21.08 | 9.01 | missed at ss_hot |
| sh_noise (estimate from .noise) | sh_noise.input_na | max 15 nA | 95.3 | 84.8 | 71.0 | 128.0 | missed |
| sh_stability | sh_loop.phase_margin_deg | min 60 deg | 73.0 | 72.5 | 81.3 | 64.8 | met |
| vi_stability | vi_loop.phase_margin_deg | min 60 deg | 93.0 | 94.9 | 93.9 | 68.4 | met |
| dac_mismatch | dac_mm.unit_error_pct | sigma max 0.1 % | 0.0702 | | | | met (50 samples at tt) |
| gain_trimmed | gain.trimmed_pct | +-0.3 % | 0.0535 | -14.67 | -13.58 | 0.298 | missed at ss corners |
| gain_untrimmed | gain.untrimmed_pct | reported | -1.080 | -15.83 | -14.72 | -0.845 | reported |
| bitblock_current | supply.idd_ma | max 3.2 mA | 1.375 | | | | met |
| bias_startup | bias_start.settle_us | max 2 us | 1.124 | 1.079 | 1.237 | 1.006 | met |
| trim_best (own) | trim.neighbours_better | max 0 | 0 | | | | met |
| trim_span_low, trim_span_high (own) | trim.span_low_pct, trim.span_high_pct | reported | -12.37, +1.72 | | | | reported |
| dac_unit_current (own) | unit.unit_ua | reported | 20.07 | 17.47 | 17.20 | 24.06 | reported |
| model_agreement, model_sndr | model.* | max 0.1 %, min 50 dB | | | | | not built |
| logic_bench, logic_reset, flow_* | logic.*, flow.* | max 0, min 0 ns | | | | | not built |

The committed trim code is +6 (design/trim_code.spice), chosen at tt. Codes +5 and +7 are the neighbours that the trim bench checks. The span of the trim in the pipeline is far from the square-root law at code -16, which the design notes discuss.

## Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells into build/netlist and maps the correction logic onto sg13g2_stdcell (build/logic/correct_2.spice) |
| `make sim` | runs the whole circuit at tt and prints its codes |
| `make check` | the test command: the Tcl tests, then `signoff run` on every configuration in signoff/ |

CI (`.ci/run`) installs its Debian packages, prints signoff/pending and runs `make check`.

## Tools

| Tool | Version used | Use |
|---|---|---|
| signoff | as installed in /opt/signoff | sign-off of every row; only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on signoff/pending |
| ngspice | 45 | every bench |
| xschem | 3.4.7 | netlists of the leaf cells |
| Yosys | 0.69 with read_slang | synthesis of logic/correct.sv |
| Tcl | 8.6 with tcltest | measurement procs, post scripts, tests, netlist conversion |
| IHP SG13G2 PDK | 0.3.0 in $PDK_ROOT | models, xschem symbols, standard cells |
| GNU make | 4.4 | build |

## CPU time

Each figure is the wall time of one bench at one corner inside a whole signoff run in the work tree (2026-12-21), with eight runs sharing the eight cores of the machine, one thread each. That run took 36 minutes on 8 cores (158 CPU minutes), and the whole of .ci/run in a fresh clone took 41 minutes (186 CPU minutes, with the planted faults).

| Bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| adc (whole circuit, 3.5 us) | 14.8 min | 14.9 min | 14.3 min | 15.5 min |
| sh_lin | 6.2 min | 5.9 min | 5.7 min | 6.5 min |
| gain | 5.4 min | 5.8 min | 4.9 min | 5.9 min |
| trim (tt only) | 14.8 min | | | |
| supply (tt only) | 2.8 min | | | |
| sh_acq | 2.4 min | 2.3 min | 2.2 min | 2.5 min |
| bias_start, sh_loop, vi_loop, sh_noise, unit | under 0.3 min each | | | |
| dac_mm (50 samples, tt only) | 13 s in all | | | |

The whole-circuit bench stays under its 20-minute budget at every corner. The other benches together take about 32 minutes at tt and about 15 minutes at each other corner, over the 12-minute budget. The trim bench (five runs of the first stage) and sh_lin are the largest parts.

## Files

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells with symbols, the SPICE levels above them (vi, bitcell, bitblock, bitblock1, adc3) and trim_code.spice |
| bench/ | ngspice decks, one per bench, the shared first-stage fixture, post scripts in bench/post and measurement procs in bench/lib |
| logic/ | correct.sv, the Yosys script and the Verilog-to-SPICE conversion |
| signoff/ | gyron.toml, the locked gyron.limits.toml and the pending list |
| doc/ | design review and design notes |
| tests/ | tcltest files and planted faults |
