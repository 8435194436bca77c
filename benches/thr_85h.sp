* thr_85h    Threshold and hysteresis at code (8,5), high range

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* supplies and inputs
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
* Each ramp runs at 20 mV/ms from its own operating point. The window
* reaches 20 mV or more past every trip point of the corners, the 30
* mismatch samples (4169 to 4252 mV) and the planted faults (up to 4298 mV)
* in the CI run of f488405. Against that run's wider window (4.099 to
* 4.339 V) the threshold moved by 0.2 mV or less at every corner and the
* hysteresis by 0.4 mV or less (design runs with the NOR3 decoder,
* extracted core). At ss_cold the trips depend a little on how long
* the ramp has run: one ramp up and straight back moved the falling trip of
* thr_60l there by 2.6 mV, and a 1.75 to 1.85 V window moved it by 1.2 mV,
* so thr_60l keeps its window.
vbat vbat_source 0 pwl(0 {vlow} 9m {vhigh})
.param vlow=4.140 vhigh=4.320

* code (8,5) high: I = 111, J = 101, RNG = 1
vi0 code_i0 0 {vdd}
vi1 code_i1 0 {vdd}
vi2 code_i2 0 {vdd}
vj0 code_j0 0 {vdd}
vj1 code_j1 0 0
vj2 code_j2 0 {vdd}
vrng code_rng 0 {vdd}

* The trapezoidal rule let the divider string run to tens of volts below
* ground in one time step as the comparator switched (thr_60l at ff,
* -40 C, 1.62 V, a crossing run); gear does not, as in the model bench.
* With gear and the default trtol of 7, one mismatch sample (tt, seed 30, CI
* run of commit c1fc373) stepped across the comparator's edge onto the
* resistor model's runaway branch and its tap rose to 144 V. trtol=1 keeps
* the steps on the true branch there, and gave the three corners' thresholds
* of that CI run to 0.1 mV and a value for all 30 samples (thr_85h sample-30
* runaway record).
.option method=gear trtol=1

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

.control
set wr_vecnames
set wr_singlescale
save v(vbat_source) v(vout)
tran 20u 9m 0 20u
linearize v(vbat_source) v(vout)
let vbat = v(vbat_source)
let vout = v(vout)
wrdata up.txt vbat vout
alter @vbat[pwl] = [ 0 4.320 9m 4.140 ]
tran 20u 9m 0 20u
linearize v(vbat_source) v(vout)
let vbat = v(vbat_source)
let vout = v(vout)
wrdata down.txt vbat vout
.endc
.end
