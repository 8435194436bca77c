* supply_ripple    VDD ripple at code (8,5) high, VBAT half a step either side

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* VBAT half a step (28.125 mV) below and above the ideal (8,5) high threshold,
* 9 x 0.46875 V
.param vthr=4.21875 half=28.125m
.param vmean=1.70 tquiet=20u fast=30m slow=70m

* ripple on VDD
* Each burst is a sine from tquiet, stopped by its negative a whole number of
* periods later, so every source stays an independent ngspice sine.
vdd_mean  vdd_a 0     {vmean}
vdd_fast  vdd_b vdd_a sin(0 {fast}  1meg {tquiet} 0)
vdd_fastx vdd_c vdd_b sin(0 {-fast} 1meg {tquiet + 1m} 0)
vdd_slow  vdd_d vdd_c sin(0 {slow}  10k  {tquiet} 0)
vdd_slowx vdd   vdd_d sin(0 {-slow} 10k  {tquiet + 2m} 0)

* quiet load supply, VREF and bias
vload vdd_load 0 {vmean}
vref vref_source 0 0.6
iibias_low 0 ibias_low 10n
ribias_low ibias_low 0 1g
iibias_high 0 ibias_high 10n
ribias_high ibias_high 0 1g

* VBAT either side
vbat_low  vbat_low  0 {vthr - half}
vbat_high vbat_high 0 {vthr + half}

* code (8,5) high, pins tied to the rippling VDD
vi0 code_i0 vdd 0
vi1 code_i1 vdd 0
vi2 code_i2 vdd 0
vj0 code_j0 vdd 0
vj1 code_j1 0   0
vj2 code_j2 vdd 0
vrng code_rng vdd 0

xlow vdd vbat_low vref_source ibias_low code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout_low vdd_load fixture
xhigh vdd vbat_high vref_source ibias_high code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout_high vdd_load fixture

.option method=gear

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(vout_low) v(vout_high) v(xlow.xdut.vfvs) v(xhigh.xdut.vfvs)

* Each burst starts from the operating point, which gives the settled state:
* the power-on hold released and VFVS at its level. A point costs about 60 ms
* of CPU with two detectors, so the fast burst takes 10 points a period and
* runs alone, and the slow burst runs after it from the operating point
* again with a 2 us step limit.

* 1 MHz for 1 ms
alterparam slow = 0
reset
tran 100n 1.02m 0 100n
let vdd = v(vdd)
let vout_low = v(vout_low)
let vout_high = v(vout_high)
let vfvs_low = v(xlow.xdut.vfvs)
let vfvs_high = v(xhigh.xdut.vfvs)
wrdata fast.txt vdd vout_low vout_high vfvs_low vfvs_high

* 10 kHz for 2 ms
alterparam fast = 0
alterparam slow = 70m
reset
tran 2u 2.02m 0 2u
let vdd = v(vdd)
let vout_low = v(vout_low)
let vout_high = v(vout_high)
let vfvs_low = v(xlow.xdut.vfvs)
let vfvs_high = v(xhigh.xdut.vfvs)
wrdata slow.txt vdd vout_low vout_high vfvs_low vfvs_high
.endc
.end
