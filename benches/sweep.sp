* sweep    VOUT over VBAT 0 to 5.0 V and back, codes (1,7) and (8,0), both ranges

* VBAT moves at 1 V/ms away from the ideal trip and at 0.1 V/ms within
* 150 mV of it, so the comparator's delay adds under 20 mV to an edge while
* the whole 0 to 5.0 V span is still covered. Every run lasts
* 2 x (5.0 V - 2 x span)/fast + 4 x span/slow + 2 x hold = 15.8 ms, whatever
* the trip.

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* code, range and ideal trip, changed between runs
.param i0=0 i1=0 i2=0 j0=1 j1=1 j2=1 rng=1 trip=0.95625

* ramp corners
.param fast=1000 slow=100 span=0.15 top=5.0 hold=200u
.param below={trip-span} above={trip+span}
.param t1={below/fast}        t2={t1+2*span/slow}    t3={t2+(top-above)/fast}
.param t4={t3+hold}           t5={t4+(top-above)/fast} t6={t5+2*span/slow}
.param t7={t6+below/fast}     tend={t7+hold}

* supplies and inputs
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
vbat vbat_source 0 pwl(0 0 {t1} {below} {t2} {above} {t3} {top} {t4} {top}
+ {t5} {above} {t6} {below} {t7} 0 {tend} 0)

vi0 code_i0 0 {i0*vdd}
vi1 code_i1 0 {i1*vdd}
vi2 code_i2 0 {i2*vdd}
vj0 code_j0 0 {j0*vdd}
vj1 code_j1 0 {j1*vdd}
vj2 code_j2 0 {j2*vdd}
vrng code_rng 0 {rng*vdd}

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

* The step limit is 50 us to save CPU. It gave no error at any corner, as
* 20 us did (design runs against the fresh-clone CI run of commit 8b8b9e3,
* extracted core); the steps shorten by themselves wherever VOUT switches.

.control
set wr_vecnames
set wr_singlescale
save v(vbat_source) v(vout)

* code (1,7) high
tran 50u 15.8m 0 50u
let vbat = v(vbat_source)
let vout = v(vout)
wrdata sweep_h17.txt vbat vout

* code (8,0) high
alterparam i0 = 1
alterparam i1 = 1
alterparam i2 = 1
alterparam j0 = 0
alterparam j1 = 0
alterparam j2 = 0
alterparam trip = 4.5
reset
tran 50u 15.8m 0 50u
let vbat = v(vbat_source)
let vout = v(vout)
wrdata sweep_h80.txt vbat vout

* code (8,0) low
alterparam rng = 0
alterparam trip = 2.25
reset
tran 50u 15.8m 0 50u
let vbat = v(vbat_source)
let vout = v(vout)
wrdata sweep_l80.txt vbat vout

* code (1,7) low
alterparam i0 = 0
alterparam i1 = 0
alterparam i2 = 0
alterparam j0 = 1
alterparam j1 = 1
alterparam j2 = 1
alterparam trip = 0.478125
reset
tran 50u 15.8m 0 50u
let vbat = v(vbat_source)
let vout = v(vout)
wrdata sweep_l17.txt vbat vout
.endc
.end
