# Chitre

Chitre is a programmable battery-voltage detector macro for an always-on
sensor node on SKY130. It compares a divided copy of VBAT with VFVS, the
output of a fine voltage-step subtraction (FVS) reference, and drives VOUT
high while VBAT is above the programmed threshold: 64 codes on two ranges
(9 x VFVS high, 4.5 x VFVS low), VFVS = (i + 2 - j/8)/12 x VREF, with a VDD
current budget under 250 nA. The technique follows Someya et al., fine
voltage-step subtraction, Section III-A.

```
VBAT --> divider (36 x 3 MOhm res_xhigh_po) --1/9 or 2/9--> vtap --> comparator + --+
                                                                                   +--> outstage --> VOUT
VREF --> string (96 units) --> coarse MUX --+                                      |
                           +-> fine taps ---+--> 8 subtractors --> fine MUX --> vfvs --> comparator - --+
IBIAS --> bias --> comparator, output stage hold timer, cascode gate vcas
I, J --> chgdet --> output stage: vfvs clamped to VSS at power-up, a late VREF and a code change; VOUT low until the hold releases, kept through a code change's blank
I[2:0] J[2:0] RNG --> decoder (sky130_fd_sc_hd cells, synthesised by Yosys)
```

## Results

The table gives every row of `signoff/chitre.toml` at the three sign-off
corners, from the fresh-clone CI run (`.ci/run`) of commit c0b3052 on 8
cores, in which `signoff run signoff/chitre.toml` simulated the FVS core
extracted from its layout (capacitance only) and the other blocks as
schematics; the CI run of f466ba0 before it gave the same printed figures.
The datasheet's table holds the same CI run with the columns of `make
schematic-run` (every block as a schematic) on the same circuits. A row with several temperatures
shows its worst value, a reported row its largest, and a row held at the
typical corner shows no value elsewhere. signoff keeps no value of
code_change_settle in that run, because its ss_cold window gave none
(VFVS 1.68 mV from its level at the end of the (8,0) to low-range
window). The table is written by `tools/results_table.py`.

| Row | Limit | tt ext | ss_cold ext | ff_hot ext |
|---|---|---|---|---|
| step_min | at least 3.125 mV | 6.078 | 6.070 | 6.082 |
| step_max | at most 9.375 mV | 6.396 | 6.505 | 6.328 |
| threshold_high | 4184 to 4254 mV | 4211.6 | 4211.8 | 4209.8 |
| threshold_low | 1780 to 1820 mV | 1799.0 | 1798.0 | 1797.8 |
| mismatch | at most 25 mV | 8.372 | no value | no value |
| mismatch_stretch | at most 14 mV (stretch) | 8.372 | no value | no value |
| hysteresis_high | reported | 25.20 | 31.20 | 24.80 |
| hysteresis_low | reported | 16.00 | 20.40 | 15.20 |
| delay_rise_high | at most 200 us | 104.9 | 114.8 | 95.99 |
| delay_fall_high | at most 200 us | 96.38 | 109.7 | 86.73 |
| delay_rise_low | at most 200 us | 96.60 | 107.4 | 89.56 |
| delay_fall_low | at most 200 us | 91.97 | 102.5 | 79.05 |
| startup | at most 0.2 V | 0.0119 | 0.0174 | 0.0065 |
| ready | at most 10 ms | 3.349 | 3.973 | 2.849 |
| idd | at most 250 nA | 45.22 | no value | no value |
| idd_stretch | at most 120 nA (stretch) | 45.22 | no value | no value |
| ivbat | at most 50 nA | 38.86 | no value | no value |
| function_typical | at most 0 | 0 | no value | no value |
| function | at most 0 | 0 | 0 | 0 |
| model_agreement | at most 10 mV | 0.5980 | 0.4430 | 1.047 |
| logic_bench | at most 0 | 0 | no value | no value |
| logic_reset | at most 0 | 0 | no value | no value |
| flow_violations | at most 0 | 0 | no value | no value |
| slack_slow | at least 0 ns | 3.163 | no value | no value |
| slack_fast | at least 0 ns | 4.319 | no value | no value |
| vfvs_error | at most 2 mV | 1.174 | 1.303 | 1.115 |
| code_change_settle | at most 10 ms | no value | no value | no value |
| code_change_vout_high | at most 0.2 V | 0.0035 | 0.0030 | 0.0038 |
| code_change_vout_low | at most 0.2 V | 0.0004 | 0.0003 | 0.0007 |
| startup_vref_late | at most 0.2 V | 0.0116 | 0.0165 | 0.0070 |
| startup_no_ibias | at most 0.2 V | 0.0118 | 0.0173 | 0.0065 |
| startup_slow | at most 0.2 V | 0.0019 | 0.0099 | 0.0017 |
| release_level | reported | 1.409 | 1.555 | 1.287 |
| unpowered_vdd | reported | 0.0000 | -0.0000 | -0.0000 |
| supply_ripple | at most 0 | 0 | 0 | 0 |
| ripple_vfvs_swing | reported | 0.9405 | 0.8041 | 0.5758 |
| ripple_vfvs_shift | reported | 0.0029 | -0.0038 | -0.0009 |

The drawn core alone is judged by `signoff run signoff/fvs_core.toml`, which
passed in the same CI run: zero DRC errors in KLayout's and Magic's decks,
an LVS match, 139,750 um2, and the planted layout fault
caught by LVS. Its row, the largest distance of a VFVS step from 6.25 mV
over the 63 steps of the extracted core, is given below.

| Row | Limit | tt ext | ss_cold ext | ff_hot ext |
|---|---|---|---|---|
| core_steps | at most 3.125 mV | 0.1719 | 0.2522 | 0.1675 |

The typical run (`make` on a fresh clone of commit c0b3052 with an empty
HOME, tt, extracted core, 5.5 minutes) puts the threshold within 9.1 mV of
its ideal value at seven codes: +9.1 mV at (1,7) high, +0.2 mV at (4,3)
high, -7.2 mV at (8,5) high, -8.1 mV at (8,0) high, +4.6 mV at (1,7) low,
-1.1 mV at (6,0) low and -2.7 mV at (8,0) low. Its plot of VOUT
against VBAT is `doc/vout_vbat_typical.png`. The datasheet, in `doc/`, gives
the full characteristics.

Rows that miss stand in `signoff/pending` with their reason and best
figure, and so do the parts that are not complete. The code-change
settling at ss_cold (38 ms against the project's own 10 ms) is out of
reach, with the records of three attempts. The 30-sample step record has
sample 24 voided by an ngspice error in the poly resistor model (the other
29 samples meet the step limits, smallest step 5.12 mV, schematic).

## Tools

The project needs `signoff`, the machine's sign-off command, besides ngspice,
Yosys, Icarus Verilog, OpenROAD with its flow scripts under `$FLOW_HOME`,
OpenVAF, Magic, KLayout, gdstk (from the Python package index) and the
SKY130 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
on the open list `signoff/pending`.

## Commands

    make              # synthesise the decoder, draw the core, then thresholds at seven codes and a plot of VOUT against VBAT at typical
    make layout       # draw the FVS core into build/gds/fvs_core.gds (layout/fvs_core.py with the kit's Magic device generators)
    make test         # what CI runs: unit tests, signoff run signoff/chitre.toml, then signoff run signoff/fvs_core.toml

CI time is not within its aim of 180 CPU-minutes (user and system time of
`/usr/bin/time -v`), and meets its aim of 30 minutes on 8 cores. The
fresh-clone `.ci/run` of commit c0b3052 on 8 cores, with an empty HOME and
nothing else running, passed in 27.2 minutes and 11,014 CPU-seconds (184
CPU-minutes): `signoff/fvs_core.toml` ended SIGNOFF PASS and
`signoff/chitre.toml` SIGNOFF OPEN, with only code_change_settle open and
the three planted faults caught. A second fresh-clone run of the same
commit, held to two cores with `taskset -c 0,1` (signoff then runs two
jobs at a time), passed in 94.2 minutes, within the 120 minutes of a
2-core machine, and took 11,246 CPU-seconds (187 CPU-minutes), with the
same verdicts. So the CPU time does not come from eight runs sharing the
machine. The runs of f466ba0 and af05d70 before them took 189 and 178
CPU-minutes on 8 cores. What the time goes to (mostly the kit's poly
resistor bodies, which ngspice evaluates at every Newton iteration), and
what was tried, is in the design review table, row D1.

`make` writes the plot to `doc/vout_vbat_typical.png` (generated by
`tools/typical.py`). It first installs, with pip, whichever of NumPy, gdstk
and matplotlib Python cannot import. `make layout-picture` redraws
`doc/fvs_core_layout.png` (generated by `layout/fvs_core.py` with KLayout).
Recorded runs outside CI: `make gmin-default` repeats the step bench at
ss_cold with ngspice's default GMIN (finding R2), `make steps-mismatch` runs
30 mismatch samples of the step bench at ff_hot and -40 C
(the step mismatch record), `make crossings` runs the block benches at the
crossing corners (the crossing runs), and `make yield` records the yield
of 10,000 model samples (the yield record), and `make pwell-leak` records
the leakage of M1's isolated p-well at 85 C and the VFVS shift that it
causes (the p-well leakage record). `make model` compiles the
Verilog-A model with OpenVAF, `make logic-bench` and `make flow` run the
decoder's testbenches and its OpenROAD flow, `make schematic-run` repeats
the detector's benches with every block as a schematic (it ends with exit
status 1, because code_change gives no value at ss_cold, as in CI), and `make
datasheet` writes the datasheet's table and figures (`tools/results_table.py`,
`tools/datasheet_plots.py`, matplotlib needed) from a sign-off run.

## Layout of the repository

- `blocks/` one subcircuit a block: bias, divider, fvs_core, comparator, outstage, chgdet (code-change pulse), and the top level chitre
- `layout/` the gdstk script that draws the FVS core
- `logic/` the decoder in SystemVerilog, its Yosys script and its testbenches
- `flow/` the decoder's OpenROAD flow configuration, constraints and checks
- `model/` the Verilog-A model of the detector
- `benches/` ngspice decks of the sign-off rows; `benches/blocks/` block benches used while designing
- `tools/` gm/ID tables (`gmid.py`), the decoder netlister, the bench measurements (`measure.py`) and the command benches (`model_bench.py`, `detect_bench.py`, `ripple_bench.py`, `logic_bench.py`, with their ngspice runner `spice_run.py`)
- `doc/` sizing notes, the design review table, the design failures and the recorded runs
- `signoff/` the sign-off configurations, the locked limits and the open list
