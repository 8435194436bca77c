* currents    VDD and VBAT pin currents at code (8,5) high and (6,0) low

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* code and VBAT, changed between runs
.param i0=1 i1=1 i2=1 j0=1 j1=0 j2=1 rng=1 vbat=3.7

* supplies and inputs
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
vbat vbat_source 0 {vbat}

vi0 code_i0 0 {i0*vdd}
vi1 code_i1 0 {i1*vdd}
vi2 code_i2 0 {i2*vdd}
vj0 code_j0 0 {j0*vdd}
vj1 code_j1 0 {j1*vdd}
vj2 code_j2 0 {j2*vdd}
vrng code_rng 0 {rng*vdd}

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

.control
set wr_vecnames
set wr_singlescale
save i(vdd) i(vbat) v(vout)

* VOUT low, code (8,5) high at 3.7 V
tran 10u 4m
let idd = -i(vdd)
wrdata idd_low.txt idd
meas tran vout_low_v find v(vout) at=4m

* VOUT high, code (6,0) low at 3.7 V
alterparam i1 = 0
alterparam j0 = 0
alterparam j2 = 0
alterparam rng = 0
reset
tran 10u 4m
let idd = -i(vdd)
wrdata idd_high.txt idd
meas tran vout_high_v find v(vout) at=4m

* VBAT pin at 4.2 V, code (8,5) high
alterparam i1 = 1
alterparam j0 = 1
alterparam j2 = 1
alterparam rng = 1
alterparam vbat = 4.2
reset
tran 10u 4m
let ivbat = -i(vbat)
wrdata ivbat.txt ivbat
.endc
.end
