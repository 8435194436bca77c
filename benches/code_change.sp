* code_change    VFVS and tap settling after changes of I, J and RNG

* The transient starts from the operating point at (8,0) high and steps
* through (1,7), (8,0), the low range and back, (1,0), (1,7) and (1,0).
* The settled levels come from operating points of the same codes, taken
* first. Each hold covers the slowest settling at ss, -40 C with margin.
* (1,7) is held 40 ms before the return to (1,0), because an idle
* subtractor's drain discharges and then kicks vsub high when powered again.

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* edge times and rise time
.param rise=10n
.param edge1=1m edge2=11m edge3=61m edge4=64m edge5=67m edge6=117m edge7=157m

* code of the operating points
.param rest_i=1 rest_j=0 rest_rng=1

* one code pin, level l1 before edge1 to l8 after edge7, rest in DC analyses
.subckt code_pin pin rest=0 l1=0 l2=0 l3=0 l4=0 l5=0 l6=0 l7=0 l8=0
vpin pin 0 dc {rest*vdd} pwl(0 {l1*vdd}
+ {edge1} {l1*vdd} {edge1+rise} {l2*vdd} {edge2} {l2*vdd} {edge2+rise} {l3*vdd}
+ {edge3} {l3*vdd} {edge3+rise} {l4*vdd} {edge4} {l4*vdd} {edge4+rise} {l5*vdd}
+ {edge5} {l5*vdd} {edge5+rise} {l6*vdd} {edge6} {l6*vdd} {edge6+rise} {l7*vdd}
+ {edge7} {l7*vdd} {edge7+rise} {l8*vdd})
.ends code_pin

* supplies and inputs
* VBAT at 3.0 V keeps both taps below the range switch's clipping level and
* lies between the two (8,0) thresholds, so the range flips toggle VOUT.
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
vbat vbat_source 0 3.0

* codes (8,0) (1,7) (8,0) (8,0)low (8,0) (1,0) (1,7) (1,0)
xi0 code_i0 code_pin rest={rest_i} l1=1 l2=0 l3=1 l4=1 l5=1 l6=0 l7=0 l8=0
xi1 code_i1 code_pin rest={rest_i} l1=1 l2=0 l3=1 l4=1 l5=1 l6=0 l7=0 l8=0
xi2 code_i2 code_pin rest={rest_i} l1=1 l2=0 l3=1 l4=1 l5=1 l6=0 l7=0 l8=0
xj0 code_j0 code_pin rest={rest_j} l1=0 l2=1 l3=0 l4=0 l5=0 l6=0 l7=1 l8=0
xj1 code_j1 code_pin rest={rest_j} l1=0 l2=1 l3=0 l4=0 l5=0 l6=0 l7=1 l8=0
xj2 code_j2 code_pin rest={rest_j} l1=0 l2=1 l3=0 l4=0 l5=0 l6=0 l7=1 l8=0
xrng code_rng code_pin rest={rest_rng} l1=1 l2=1 l3=1 l4=0 l5=1 l6=1 l7=1 l8=1

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

.control
set wr_vecnames
set wr_singlescale
save v(code_i0) v(code_i1) v(code_i2) v(code_j0) v(code_j1) v(code_j2) v(code_rng)
+ v(xbench.xdut.vfvs) v(xbench.xdut.vtap)

* settled levels at (8,0) high
op
let i0 = v(code_i0)
let i1 = v(code_i1)
let i2 = v(code_i2)
let j0 = v(code_j0)
let j1 = v(code_j1)
let j2 = v(code_j2)
let rng = v(code_rng)
let vfvs = v(xbench.xdut.vfvs)
let vtap = v(xbench.xdut.vtap)
wrdata dc_80h.txt i0 i1 i2 j0 j1 j2 rng vfvs vtap

* (8,0) low
alterparam rest_rng = 0
reset
op
let i0 = v(code_i0)
let i1 = v(code_i1)
let i2 = v(code_i2)
let j0 = v(code_j0)
let j1 = v(code_j1)
let j2 = v(code_j2)
let rng = v(code_rng)
let vfvs = v(xbench.xdut.vfvs)
let vtap = v(xbench.xdut.vtap)
wrdata dc_80l.txt i0 i1 i2 j0 j1 j2 rng vfvs vtap

* (1,0) high
alterparam rest_rng = 1
alterparam rest_i = 0
reset
op
let i0 = v(code_i0)
let i1 = v(code_i1)
let i2 = v(code_i2)
let j0 = v(code_j0)
let j1 = v(code_j1)
let j2 = v(code_j2)
let rng = v(code_rng)
let vfvs = v(xbench.xdut.vfvs)
let vtap = v(xbench.xdut.vtap)
wrdata dc_10h.txt i0 i1 i2 j0 j1 j2 rng vfvs vtap

* (1,7) high
alterparam rest_j = 1
reset
op
let i0 = v(code_i0)
let i1 = v(code_i1)
let i2 = v(code_i2)
let j0 = v(code_j0)
let j1 = v(code_j1)
let j2 = v(code_j2)
let rng = v(code_rng)
let vfvs = v(xbench.xdut.vfvs)
let vtap = v(xbench.xdut.vtap)
wrdata dc_17h.txt i0 i1 i2 j0 j1 j2 rng vfvs vtap

* code steps
tran 50u 197m 0 50u
let i0 = v(code_i0)
let i1 = v(code_i1)
let i2 = v(code_i2)
let j0 = v(code_j0)
let j1 = v(code_j1)
let j2 = v(code_j2)
let rng = v(code_rng)
let vfvs = v(xbench.xdut.vfvs)
let vtap = v(xbench.xdut.vtap)
wrdata tran.txt i0 i1 i2 j0 j1 j2 rng vfvs vtap
.endc
.end
