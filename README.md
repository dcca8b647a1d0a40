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

RESULTS_TABLE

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

CPU_TABLE

## Files

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells with symbols, the SPICE levels above them (vi, bitcell, bitblock, bitblock1, adc3) and trim_code.spice |
| bench/ | ngspice decks, one per bench, the shared first-stage fixture, post scripts in bench/post and measurement procs in bench/lib |
| logic/ | correct.sv, the Yosys script and the Verilog-to-SPICE conversion |
| signoff/ | gyron.toml, the locked gyron.limits.toml and the pending list |
| doc/ | design review and design notes |
| tests/ | tcltest files and planted faults |
