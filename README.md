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
I, J --> chgdet --> output stage reset: vfvs clamped to VSS and VOUT held after power-up, a late VREF or a code change
I[2:0] J[2:0] RNG --> decoder (sky130_fd_sc_hd cells, synthesised by Yosys)
```

## Results

The figures below come from the schematic (blocks as hand-written SPICE
subcircuits, the decoder as kit standard cells), not from an extracted
layout. They were printed by a fresh-clone CI run of `signoff run
signoff/chitre.toml` on the circuits and benches of this commit. Steps are
the worst over -40, 27 and 85 C at each corner. The ready figures at tt and
ff_hot come from that run's bench output, because the row as a whole was not
measured while ss_cold gave no value.

| Row | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| step_min, smallest VFVS step | fvs_steps | 4.20 mV | 4.85 mV | 3.78 mV | at least 3.125 mV |
| step_max, largest VFVS step | fvs_steps | 6.54 mV | 6.38 mV | 6.64 mV | at most 9.375 mV |
| threshold_high, code (8,5) high | thr_85h | 4218.2 mV | 4233.8 mV | 4194.8 mV | 4184 to 4254 mV |
| threshold_low, code (6,0) low | thr_60l | 1808.2 mV | 1815.2 mV | 1797.6 mV | 1780 to 1820 mV |
| mismatch, sigma of 30 samples at (8,5) high | thr_85h | 8.35 mV | tt only | tt only | 25 mV (stretch 14 mV) |
| hysteresis_high, reported | thr_85h | 33.2 mV | 34.0 mV | 34.4 mV | none |
| hysteresis_low, reported | thr_60l | 20.0 mV | 21.2 mV | 20.4 mV | none |
| delay_rise_high | delay_85h | 105.3 us | 116.4 us | 95.7 us | at most 200 us |
| delay_fall_high | delay_85h | 96.9 us | 114.0 us | 84.8 us | at most 200 us |
| delay_rise_low | delay_60l | 96.4 us | 107.7 us | 86.7 us | at most 200 us |
| delay_fall_low | delay_60l | 89.8 us | 106.0 us | 77.7 us | at most 200 us |
| startup, VOUT during and 25 ms after the ramp | startup | 6.3 mV | 9.3 mV | 4.0 mV | at most 0.2 V |
| ready, VOUT valid after the ramp | ready | 3.32 ms | open: (8,0) not valid within 25 ms | 2.81 ms | at most 10 ms |
| idd, VDD current at 3.7 V | currents | 41.7 nA | tt only | tt only | 250 nA (stretch 120 nA) |
| ivbat, VBAT pin current at 4.2 V | currents | 38.9 nA | tt only | tt only | at most 50 nA |
| function_typical, 256 checks over 128 settings | detect | 0 errors | tt only | tt only | 0 |
| function, VBAT 0 to 5.0 V and back | sweep | 0 errors | open: 1 error | 0 errors | 0 |
| startup_vref_late (own row) | startup_faults | 6.3 mV | 9.3 mV | 4.0 mV | at most 0.2 V |
| startup_no_ibias (own row) | startup_faults | 6.3 mV | 9.3 mV | 4.0 mV | at most 0.2 V |
| startup_slow, 1 s VDD ramp (own row) | startup_slow | 1.0 mV | 5.3 mV | 1.1 mV | at most 0.2 V |
| release_level on the 1 s ramp, reported | startup_slow | 1.41 V | 1.55 V | 1.29 V | none |

The typical run (`make`, schematic, tt) puts the threshold within 8.3 mV of
its ideal value at (8,5) high, at (8,0) on both ranges and at (6,0) low. It
reads 35.6 mV high at (4,3) high, 69.6 mV high at (1,7) high and 34.8 mV high
at (1,7) low, because VFVS reads high at the lower coarse codes. Its plot of VOUT against VBAT is
`doc/vout_vbat_typical.png`.

Rows marked open stand in `signoff/pending` with their reason, and so does
every part of the specification that is not built yet: the model, the
decoder's own bench and flow, the code-change bench and the drawn FVS core.

## Tools

The project needs `signoff`, the machine's sign-off command, besides ngspice,
Yosys, Magic, KLayout, gdstk (from the Python package index) and the SKY130
kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
on the open list `signoff/pending`.

## Commands

    make              # synthesise the decoder, draw the core, then thresholds at seven codes and a plot of VOUT against VBAT at typical
    make layout       # draw the FVS core into build/gds/fvs_core.gds (layout/fvs_core.py with the kit's Magic device generators)
    make test         # what CI runs: unit tests, signoff run signoff/chitre.toml, then signoff run signoff/fvs_core.toml

`make` writes the plot to `doc/vout_vbat_typical.png` (generated by
`tools/typical.py`) and needs matplotlib. `make layout-picture` redraws
`doc/fvs_core_layout.png` (generated by `layout/fvs_core.py` with KLayout).
Recorded runs outside CI: `make gmin-default` repeats the step bench at
ss_cold with ngspice's default GMIN (finding R2), `make steps-mismatch` runs
30 mismatch samples of the step bench at ff_hot and -40 C, and
`make crossings` runs the block benches at the crossing corners.

## Layout of the repository

- `blocks/` one subcircuit a block: bias, divider, fvs_core, comparator, outstage, chgdet (code-change pulse), and the top level chitre
- `layout/` the gdstk script that draws the FVS core
- `logic/` the decoder in SystemVerilog and its Yosys script
- `benches/` ngspice decks of the sign-off rows; `benches/blocks/` block benches used while designing
- `tools/` gm/ID tables (`gmid.py`), the decoder netlister and the bench measurements (`measure.py`)
- `doc/` sizing notes, the design review table, the design failures and the recorded runs
- `signoff/` the sign-off configurations, the locked limits and the open list
