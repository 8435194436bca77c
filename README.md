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
string tap vj7 (j = 7) --> output stage settle timer, which runs after the hold timer and holds VOUT until vfvs has settled
I, J --> chgdet --> output stage: vfvs clamped to VSS at power-up, a late VREF and a code change; VOUT low until the hold releases, kept through a code change's blank
I[2:0] J[2:0] RNG --> decoder (sky130_fd_sc_hd cells, synthesised by Yosys)
```

## Results

The table gives every row of `signoff/chitre.toml` at the three sign-off
corners, from the fresh-clone CI run (`.ci/run`) of commit a982382 on 8
cores, in which `signoff run signoff/chitre.toml` simulated the FVS core,
the divider and the comparator extracted from their layouts (capacitance
only) and the output stage, bias, change detector and decoder as
schematics. The datasheet's table holds the same CI run; `make
schematic-run` (every block as a schematic) was not repeated on these
circuits.
A row with several temperatures shows its worst value, a reported row its
largest, and a row held at the typical corner shows no value elsewhere.
The hysteresis rows come from VBAT ramps of 20 mV/ms and include the
response lag at that rate, so on a slowly moving VBAT the hysteresis is
smaller.
The table is written by `tools/results_table.py`. The rows of the on-macro
current reference and the ISEL pin show no value, because that block is
not built yet.

| Row | Limit | tt ext | ss_cold ext | ff_hot ext |
|---|---|---|---|---|
| step_min | at least 3.125 mV | 6.078 | 6.070 | 6.082 |
| step_max | at most 9.375 mV | 6.396 | 6.505 | 6.328 |
| threshold_high | 4184 to 4254 mV | 4211.8 | 4212.2 | 4210.4 |
| threshold_low | 1780 to 1820 mV | 1799.0 | 1798.2 | 1798.2 |
| mismatch | at most 25 mV | 9.850 | no value | no value |
| mismatch_stretch | at most 14 mV (stretch) | 9.850 | no value | no value |
| hysteresis_high | reported | 25.60 | 29.60 | 25.20 |
| hysteresis_low | reported | 16.80 | 20.80 | 16.00 |
| delay_rise_high | at most 200 us | 93.76 | 102.2 | 86.81 |
| delay_fall_high | at most 200 us | 80.14 | 91.97 | 71.58 |
| delay_rise_low | at most 200 us | 81.78 | 90.63 | 74.74 |
| delay_fall_low | at most 200 us | 73.79 | 83.14 | 63.76 |
| startup | at most 0.2 V | 0.0101 | 0.0171 | 0.0072 |
| ready | at most 10 ms | 5.675 | 35.11 | 4.760 |
| idd | at most 250 nA | 45.22 | no value | no value |
| idd_stretch | at most 120 nA (stretch) | 45.22 | no value | no value |
| ivbat | at most 50 nA | 38.86 | no value | no value |
| function_typical | at most 0 | 0 | no value | no value |
| function | at most 0 | 0 | 0 | 0 |
| model_agreement | at most 10 mV | 0.6860 | 1.197 | 1.165 |
| logic_bench | at most 0 | 0 | no value | no value |
| logic_reset | at most 0 | 0 | no value | no value |
| flow_violations | at most 0 | 0 | no value | no value |
| slack_slow | at least 0 ns | 3.163 | no value | no value |
| slack_fast | at least 0 ns | 4.319 | no value | no value |
| iref_startup | at most 2 ms | no value | no value | no value |
| iref_loop | at most 0.5 | no value | no value | no value |
| isel_startup | at most 0.2 V | no value | no value | no value |
| isel_ready | at most 10 ms | no value | no value | no value |
| isel_delay_rise | at most 200 us | no value | no value | no value |
| isel_delay_fall | at most 200 us | no value | no value | no value |
| isel_idd | at most 250 nA | no value | no value | no value |
| supply_ripple | at most 0 | 0 | 0 | 0 |
| ripple_vfvs_swing | at most 3 mV | 0.9507 | 0.8791 | 0.7743 |
| ripple_vfvs_shift | reported | -0.0154 | -0.0101 | -0.0078 |
| code_change_settle | at most 10 ms | 2.684 | 38.27 | 2.560 |
| code_change_vout_high | at most 0.2 V | 0.0035 | 0.0030 | 0.0037 |
| code_change_vout_low | at most 0.2 V | 0.0004 | 0.0003 | 0.0007 |
| power_cycle_low_battery | at most 0.2 V | 0.0053 | 0.0005 | 0.0110 |
| vfvs_error | at most 2 mV | 1.174 | 1.303 | 1.115 |
| ready_low_battery | at most 0.2 V | 0.0000 | 0.0000 | 0.0005 |
| startup_vref_late | at most 0.2 V | 0.0116 | 0.0121 | 0.0073 |
| startup_no_ibias | at most 0.2 V | 0.0100 | 0.0170 | 0.0072 |
| startup_slow | at most 0.2 V | 0.0019 | 0.0099 | 0.0017 |
| release_level | reported | 1.412 | 1.604 | 1.287 |
| unpowered_vdd | reported | -0.0000 | -0.0000 | -0.0000 |

The drawn blocks are judged alone by `signoff run` on
`signoff/fvs_core.toml`, `signoff/divider.toml` and
`signoff/comparator.toml`, which all ended SIGNOFF PASS in the same CI run:
zero DRC errors in KLayout's and Magic's decks and an LVS match for each.
The core covers 139,750 um2, the divider 17,774 um2 and the comparator
6,629.6 um2; the planted layout faults of the core, the divider (its low
tap wired to the wrong node) and the comparator (its hysteresis switches'
gates swapped) were caught by LVS. Each block's row, with
its worst temperature at each corner:

| Row | Limit | tt ext | ss_cold ext | ff_hot ext |
|---|---|---|---|---|
| core_steps (largest distance of a VFVS step from 6.25 mV) | at most 3.125 mV | 0.1719 | 0.2522 | 0.1675 |
| divider_lag (tap behind VBAT x ratio on a 1 V/ms ramp) | at most 70 us | 19.35 | 23.60 | 15.50 |
| comp_delay (step 2 mV beyond a trip point to the comparator's output at half VDD) | at most 100 us | 79.84 | 89.29 | 71.92 |

The extracted divider carries no poly edge capacitance: the kit's combined
library, which the sign-off runs load, gives the resistor only its area
part, and Magic's extraction adds only wire coupling (the segment
capacitance record). With ideal edge loads of 45 fF a segment the
divider's schematic lagged by 46.9, 55.4 and 38.9 us (the divider lag
record, commit 9b1b85d), so divider_lag above is optimistic by 23 to 32
us, and the detector's delay rows lack the same load (the CI run of
c0b3052, whose schematic divider had it, gave at most 114.8 us). This
stands in `signoff/pending`.

The typical run (`make` on a fresh clone of commit 3a09417 with an empty
HOME, tt, core, divider and comparator extracted, 5.4 minutes on four
cores) puts the threshold within 9.5 mV of its ideal value at seven codes:
+9.4 mV at (1,7) high, +0.5 mV at (4,3) high, -7.0 mV at (8,5) high, -7.8
mV at (8,0) high, +4.8 mV at (1,7) low, -1.0 mV at (6,0) low and -2.5 mV
at (8,0) low. Its plot of VOUT against VBAT is `doc/vout_vbat_typical.png`.
The datasheet, in `doc/`, gives the full characteristics.

Rows that miss stand in `signoff/pending` with their reason and best
figure, and so do the parts that are not complete. At ss_cold the hold
keeps VOUT low until VFVS has settled, 35.1 ms after the ramp (the CI run
above, extracted), so ready misses its 10 ms there. The hold's settle timer
runs after its IBIAS-timed delay and is sized for the low capacitor corner,
because the earlier holds of 22.6 to 26.3 ms (ready attempt records)
released before VOUT one step below the threshold read right after VDD
dropouts or with capacitors low (the power_cycle settle-timer record). The
code-change settling at ss_cold (38.3 ms in the same CI run, against
the project's own 10 ms) is out of reach, with the records of three
attempts. The 30-sample step record has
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

    make              # synthesise the decoder, draw the core, divider and comparator, then thresholds at seven codes and a plot of VOUT against VBAT at typical
    make layout       # draw the FVS core, the divider and the comparator into build/gds/ (layout/*.py with the kit's Magic device generators)
    make test         # what CI runs: unit tests, signoff run signoff/chitre.toml, then signoff run on signoff/fvs_core.toml, signoff/divider.toml and signoff/comparator.toml

CI time is over its aims of 200 CPU-minutes (user and system time of
`/usr/bin/time -v`, so that a 2-core machine finishes within its 120
minutes) and 30 minutes on 8 cores. Fresh-clone runs of `.ci/run` with an
empty HOME:

| Commit | Cores | Minutes | CPU-minutes |
|---|---|---|---|
| d754680 | 8 | 25.2 | 170 |
| b128450 | 2 (`taskset -c 0,1`) | 96.1 | 191 |
| 0c4b5ed | 8 | 28.9 | 198 |
| 3dabf29 | 8 | 33.2 | 226 |
| 982994f | 8 | 31.5 | 216 |
| a982382 | 8 | 55.4 | 374 |

The first three share one set of circuits, the next two another, with
the settle timer and the ready bench's four 35 ms power-ups, and the last
the output stage whose settle timer runs after the hold timer, the
power_cycle bench and the ready bench's 40 ms power-ups. Nothing else ran
beside the first five; a 60 ms ready run on one core overlapped the first
8 minutes of the last. In that run the power_cycle bench took about 30
minutes of run time, the model bench 92, supply_ripple 67 and thr_85h 58
(the sums of each bench's run folders), and supply_ripple, whose rows came
last, ran alone for its final quarter hour; its rows now come first. At
the ratio of the 2-core run, about half a minute a CPU-minute, the last
run would take about 187 minutes on two cores, over their 120-minute
limit. No 2-core run was made of it. This stands as ci_time in the open
list. Each run passed but one: `signoff/fvs_core.toml`,
`signoff/divider.toml` and `signoff/comparator.toml` ended SIGNOFF PASS
with their planted layout faults caught, and `signoff/chitre.toml` SIGNOFF
OPEN with its three planted faults caught and every failing row on the
open list (code_change_settle in all six, and in the last three also ready
at ss_cold and the rows of the reference that is not built yet). The run
of 44e05b0 ended SIGNOFF FAIL because the divider_unit_short patch no
longer applied (design failures, note 44), and that of c1fc373 because a
mismatch sample ran away numerically (note 49). What the time goes to
(mostly the kit's poly resistor bodies, which ngspice evaluates at every
Newton iteration), and what was tried, is in the design review table, row
D1.

`make` writes the plot to `doc/vout_vbat_typical.png` (generated by
`tools/typical.py`). It first installs, with pip, whichever of NumPy, gdstk
and matplotlib Python cannot import. `make layout-picture` redraws
`doc/fvs_core_layout.png`, `doc/divider_layout.png` and
`doc/comparator_layout.png` (generated by the layout scripts with KLayout).
Recorded runs outside CI: `make gmin-default` repeats the step bench at
ss_cold with ngspice's default GMIN (finding R2), `make steps-mismatch` runs
30 mismatch samples of the step bench at ff_hot and -40 C
(the step mismatch record), `make crossings` runs the block benches at the
crossing corners (the crossing runs), `make yield` records the yield
of 10,000 model samples (the yield record), `make pwell-leak` records
the leakage of M1's isolated p-well at 85 C and the VFVS shift that it
causes (the p-well leakage record), `make vref-current` records VREF's
load (the VREF current record), `make segment-cap` records the
capacitance of one divider segment in the kit's two resistor libraries
(the segment capacitance record) and `make ready-cold` runs the ready
bench at the cold crossings, tt at 1.62 and 1.98 V and ss at 1.98 V, all
at -40 C (the ready cold-crossings record), `make power-cycle-cold` runs
the power_cycle bench at ss_rlow and at tt, 1.62 V, -40 C (the power_cycle
cold-crossings record). `make model` compiles the
Verilog-A model with OpenVAF, `make logic-bench` and `make flow` run the
decoder's testbenches and its OpenROAD flow, `make schematic-run` repeats
the detector's benches with every block as a schematic (it ends with exit
status 1, because code_change_settle and ready miss at ss_cold, as in CI), and `make
datasheet` writes the datasheet's table and figures (`tools/results_table.py`,
`tools/datasheet_plots.py`, matplotlib needed) from a sign-off run.

## Layout of the repository

- `blocks/` one subcircuit a block: bias, divider, fvs_core, comparator, outstage, chgdet (code-change pulse), and the top level chitre
- `layout/` the gdstk scripts that draw the FVS core (`fvs_core.py`), the divider (`divider.py`) and the comparator (`comparator.py`), and their shared drawing helpers (`drawing.py`)
- `logic/` the decoder in SystemVerilog, its Yosys script and its testbenches
- `flow/` the decoder's OpenROAD flow configuration, constraints and checks
- `model/` the Verilog-A model of the detector
- `benches/` ngspice decks of the sign-off rows; `benches/blocks/` block benches used while designing
- `tools/` gm/ID tables (`gmid.py`), the decoder netlister, the bench measurements (`measure.py`, the command line over `measure_data.py` and one module for each kind of figure: reference, threshold, start-up, supply, code change and block benches) and the command benches (`model_bench.py`, `detect_bench.py`, `ripple_bench.py`, `logic_bench.py`, with their ngspice runner `spice_run.py`)
- `doc/` sizing notes, the design review table, the design failures and the recorded runs
- `signoff/` the sign-off configurations, the locked limits and the open list
