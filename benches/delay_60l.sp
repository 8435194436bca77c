* delay_60l    Response delay at code (6,0), low range, VBAT at 1 V/ms

* The slow ramps find the static trip points, as in the threshold bench.
* The fast ramp rises from 0 V and falls from 5.0 V. Over a long ramp the
* comparator's tail couples into vfvs, whose source is the subtractor's
* picoampere follower, and a ramp started near the trip would not show it.

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* supplies and inputs
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
vbat vbat_source 0 pwl(0 1.74 6m 1.86)

* code (6,0) low: I = 101, J = 000, RNG = 0
vi0 code_i0 0 {vdd}
vi1 code_i1 0 0
vi2 code_i2 0 {vdd}
vj0 code_j0 0 0
vj1 code_j1 0 0
vj2 code_j2 0 0
vrng code_rng 0 0

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

.control
set wr_vecnames
set wr_singlescale
save v(vbat_source) v(vout)

* static trip points, in a window about 50 mV wider on each side than the
* trips of every corner (1.79 and 1.81 V at tt); a trip outside it fails the measure
tran 20u 6m 0 20u
linearize v(vbat_source) v(vout)
let vbat = v(vbat_source)
let vout = v(vout)
wrdata dc_up.txt vbat vout
alter @vbat[pwl] = [ 0 1.86 6m 1.74 ]
tran 20u 6m 0 20u
linearize v(vbat_source) v(vout)
let vbat = v(vbat_source)
let vout = v(vout)
wrdata dc_down.txt vbat vout

* 1 V/ms from 0 V to 5.0 V and back to 1.0 V
alter @vbat[pwl] = [ 0 0 50u 0 5.05m 5.0 5.25m 5.0 9.25m 1.0 ]
* The raw points are kept, so VOUT's edge is resolved by the simulator's
* own steps. Against a 2 us limit, a 10 us limit moved the four delays by
* at most 0.9 us at the three corners (fresh-clone CI runs of commits
* 9e43c7d and 6ade064, extracted core).
tran 1u 9.25m 0 10u
let vbat = v(vbat_source)
let vout = v(vout)
wrdata tran.txt vbat vout
.endc
.end
