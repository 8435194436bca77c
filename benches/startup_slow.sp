* startup_slow    VOUT and hold release during a 1 s VDD ramp, VBAT at 90 % of threshold

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

.param tramp=1

* supplies and inputs
* VREF is powered with VDD and IBIAS is there from the start, as is VBAT.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vload vdd_load 0 pwl(0 0 {tramp} {vdd})
bref vref_source 0 v = min(v(vdd), 0.6)
iibias 0 ibias 10n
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
save v(vout) v(vdd) v(xbench.xdut.xoutstage.rel) v(xbench.xdut.xoutstage.dok)

* 100 us steps, under a thirtieth of the hold timer
tran 500u 1.025 0 500u
let vout = v(vout)
let vdd = v(vdd)
let rel = v(xbench.xdut.xoutstage.rel)
let dok = v(xbench.xdut.xoutstage.dok)
wrdata slow.txt vout vdd rel dok
.endc
.end
