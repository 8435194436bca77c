* thr_85h    Threshold and hysteresis at code (8,5), high range

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* supplies and inputs
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
vbat vbat_source 0 pwl(0 {vlow} 12m {vhigh})
.param vlow=4.099 vhigh=4.339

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
.option method=gear

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

.control
set wr_vecnames
set wr_singlescale
save v(vbat_source) v(vout)
tran 20u 12m 0 20u
linearize v(vbat_source) v(vout)
let vbat = v(vbat_source)
let vout = v(vout)
wrdata up.txt vbat vout
alter @vbat[pwl] = [ 0 4.339 12m 4.099 ]
tran 20u 12m 0 20u
linearize v(vbat_source) v(vout)
let vbat = v(vbat_source)
let vout = v(vout)
wrdata down.txt vbat vout
.endc
.end
