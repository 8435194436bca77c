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
I[2:0] J[2:0] RNG --> decoder (sky130_fd_sc_hd cells, synthesised by Yosys)
```

## Results

All figures below are from the schematic (blocks as hand-written SPICE
subcircuits, the decoder as kit standard cells), not from an extracted layout,
and were printed by `signoff sim signoff/chitre.toml BENCH --corner C` design
runs; the CI run of `signoff run signoff/chitre.toml` prints them again.

| Row | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| threshold_high (code (8,5) high) | thr_85h | 4218.2 mV | 4233.6 mV | 4194.8 mV | 4184 to 4254 mV |
| hysteresis_high | thr_85h | 33.2 mV | 33.7 mV | 34.4 mV | reported |
| function_typical (256 checks) | detect | 0 errors | not run (tt only) | not run (tt only) | 0 |
| mismatch, mismatch_stretch (sigma of 30 samples) | thr_85h | 8.35 mV | not run (tt only) | not run (tt only) | 25 mV; stretch 14 mV |

The mismatch figure comes from the CI run of `signoff run
signoff/chitre.toml` (30 seeded samples at tt). Every other row of the
specification is not built yet and stands in `signoff/pending` with its
reason.

## Tools

The project needs `signoff`, the machine's sign-off command, besides ngspice,
Yosys and the SKY130 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is
on the open list `signoff/pending`.

## Commands

    make         # synthesise the decoder and simulate the detector at typical (threshold at code (8,5) high)
    make test    # what CI runs: unit tests, then signoff run signoff/chitre.toml

The typical run does not yet sweep several codes or plot VOUT against VBAT;
that is on the open list.

## Layout of the repository

- `blocks/` one subcircuit a block: bias, divider, fvs_core, comparator, outstage, and the top level chitre
- `logic/` the decoder in SystemVerilog and its Yosys script
- `benches/` ngspice decks of the sign-off rows; `benches/blocks/` block benches used while designing
- `tools/` gm/ID tables (`gmid.py`), the decoder netlister and the bench measurements (`measure.py`)
- `doc/` sizing notes, the design review table and the design failures
- `signoff/` the sign-off configuration, the locked limits and the open list
