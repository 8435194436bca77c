* startup_faults    VOUT with VREF 20 ms late or IBIAS absent, VBAT at 90 % of threshold

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* ramp, VREF delay and bias
.param tramp=100u tref=20m ib=10n

* supplies and inputs
* VBAT is there from the start and the code pins come up with VDD. VREF makes
* the same 100 us edge as VDD, tref later.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vload vdd_load 0 pwl(0 0 {tramp} {vdd})
vref vref_source 0 pwl(0 0 {tref} 0 {tref+tramp} 0.6)
iibias 0 ibias pwl(0 0 {tramp} {ib})
ribias ibias 0 1g
vbat vbat_source 0 3.796875

* code (8,5) high
vi0 code_i0 0 pwl(0 0 {tramp} {vdd})
vi1 code_i1 0 pwl(0 0 {tramp} {vdd})
vi2 code_i2 0 pwl(0 0 {tramp} {vdd})
vj0 code_j0 0 pwl(0 0 {tramp} {vdd})
vj1 code_j1 0 0
vj2 code_j2 0 pwl(0 0 {tramp} {vdd})
vrng code_rng 0 pwl(0 0 {tramp} {vdd})

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

.control
set wr_vecnames
set wr_singlescale
save v(vout)

* VREF 20 ms after VDD, 25 ms window after it
tran 20u 45.1m 0 20u
let vout = v(vout)
wrdata vref_late.txt vout

* IBIAS absent, VREF with VDD
alterparam ib = 0
reset
alter @vref[pwl] = [ 0 0 100u 0.6 ]
tran 20u 25.1m 0 20u
let vout = v(vout)
wrdata no_ibias.txt vout
.endc
.end
