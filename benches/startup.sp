* startup    VOUT during and after a 100 us VDD ramp, VBAT at 90 % of threshold

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* ramp, code and VBAT, changed between runs
.param tramp=100u j0=1 j2=1 vbat=3.796875

* supplies and inputs
* VREF, IBIAS and the code pins come up with VDD, while VBAT is there from the start.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vload vdd_load 0 pwl(0 0 {tramp} {vdd})
vref vref_source 0 pwl(0 0 {tramp} 0.6)
iibias 0 ibias pwl(0 0 {tramp} 10n)
ribias ibias 0 1g
vbat vbat_source 0 {vbat}

* code (8,5) or (8,0) high
vi0 code_i0 0 pwl(0 0 {tramp} {vdd})
vi1 code_i1 0 pwl(0 0 {tramp} {vdd})
vi2 code_i2 0 pwl(0 0 {tramp} {vdd})
vj0 code_j0 0 pwl(0 0 {tramp} {j0*vdd})
vj1 code_j1 0 0
vj2 code_j2 0 pwl(0 0 {tramp} {j2*vdd})
vrng code_rng 0 pwl(0 0 {tramp} {vdd})

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

.control
set wr_vecnames
set wr_singlescale
save v(vout) v(vdd) v(xbench.xdut.vfvs)

* code (8,5), VBAT 3.796875 V
tran 20u 25.1m 0 20u
let vout = v(vout)
let supply = v(vdd)
let vfvs = v(xbench.xdut.vfvs)
wrdata tran85.txt vout supply vfvs
meas tran vout_max_85_v max v(vout) from=0 to=25.1m

* code (8,0), VBAT 4.05 V
alterparam j0 = 0
alterparam j2 = 0
alterparam vbat = 4.05
reset
tran 20u 25.1m 0 20u
let vout = v(vout)
let supply = v(vdd)
let vfvs = v(xbench.xdut.vfvs)
wrdata tran80.txt vout supply vfvs
meas tran vout_max_80_v max v(vout) from=0 to=25.1m
.endc
.end
