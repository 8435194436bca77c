* unpowered    Pin currents with VDD at 0 V, VBAT at 5.0 V and VREF at 0 V

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* supplies and inputs
* Every VDD-domain source is at 0 V. The deck uses no {vdd}, as the supply is off at every corner.
vdd vdd 0 0
vload vdd_load 0 0
vref vref_source 0 0
iibias 0 ibias 0
ribias ibias 0 1g
vbat vbat_source 0 5.0

* code (8,5) high, pins unpowered
vi0 code_i0 0 0
vi1 code_i1 0 0
vi2 code_i2 0 0
vj0 code_j0 0 0
vj1 code_j1 0 0
vj2 code_j2 0 0
vrng code_rng 0 0

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

.control
set wr_vecnames
set wr_singlescale
save i(vdd) i(vbat)

* ivdd is the current the detector drives out of its VDD pin into the supply,
* ivbat the current it draws from VBAT
tran 10u 4m
let ivdd = i(vdd)
let ivbat = -i(vbat)
wrdata unpowered.txt ivdd ivbat
.endc
.end
