* code_change    VFVS, tap and VOUT through changes of I, J and RNG

* The first transient runs with VBAT one step below the (1,7) high
* threshold, so below the thresholds of (8,0) high, (1,7) high and (1,0)
* high and above that of (1,7) low. It steps through (8,0), (1,7), (8,0),
* (1,0), (1,7), (1,0), all high, then (1,7) low, high and low. VFVS and the
* tap must settle after each change. VOUT must stay low until the change to
* (1,7) low and rise once its blank has ended, and the two range flips
* after it turn the comparator. The settled levels come from operating
* points of the same codes at the same VBAT. The second transient runs with
* VBAT one step above both thresholds of (8,0) high and (1,7) high, and
* VOUT must stay high through (8,0) to (1,7) and back.

* Each window covers the slowest settling at ss, -40 C with margin: 30 ms
* for (1,7) to (8,0), 35 ms for (8,0) to (1,0) and 38 ms for (1,7) to
* (1,0) (design run, extracted core). (1,7) is held 40 ms before the return
* to (1,0), because an idle subtractor's drain discharges and then kicks
* vsub high when powered again. A range flip that turns the comparator
* left VFVS 1.7 mV off 3 ms later at ss_cold, where a flip that does not
* turn it settles within 10 us. The window after the change to (1,7) low
* outlasts the blank (33.1 to 33.6 ms) by 6 ms. In the second transient
* the change back to (8,0) restarts the running blank, and the run ends
* 6 ms after the blank.

.option method=gear

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* edge times, rise time and VBAT
.param rise=10n
.param edge1=1m edge2=16m edge3=56m edge4=101m edge5=141m edge6=186m edge7=226m edge8=241m
.param vbat=0.9

* code of the operating points
.param rest_i=1 rest_j=0 rest_rng=1

* one code pin, level l1 before edge1 to l9 after edge8, rest in DC analyses
.subckt code_pin pin rest=0 l1=0 l2=0 l3=0 l4=0 l5=0 l6=0 l7=0 l8=0 l9=0
vpin pin 0 dc {rest*vdd} pwl(0 {l1*vdd}
+ {edge1} {l1*vdd} {edge1+rise} {l2*vdd} {edge2} {l2*vdd} {edge2+rise} {l3*vdd}
+ {edge3} {l3*vdd} {edge3+rise} {l4*vdd} {edge4} {l4*vdd} {edge4+rise} {l5*vdd}
+ {edge5} {l5*vdd} {edge5+rise} {l6*vdd} {edge6} {l6*vdd} {edge6+rise} {l7*vdd}
+ {edge7} {l7*vdd} {edge7+rise} {l8*vdd} {edge8} {l8*vdd} {edge8+rise} {l9*vdd})
.ends code_pin

* supplies and inputs
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
vbat vbat_source 0 {vbat}

* codes (8,0) (1,7) (8,0) (1,0) (1,7) (1,0) (1,7) and low, high, low
xi0 code_i0 code_pin rest={rest_i} l1=1 l2=0 l3=1 l4=0 l5=0 l6=0 l7=0 l8=0 l9=0
xi1 code_i1 code_pin rest={rest_i} l1=1 l2=0 l3=1 l4=0 l5=0 l6=0 l7=0 l8=0 l9=0
xi2 code_i2 code_pin rest={rest_i} l1=1 l2=0 l3=1 l4=0 l5=0 l6=0 l7=0 l8=0 l9=0
xj0 code_j0 code_pin rest={rest_j} l1=0 l2=1 l3=0 l4=0 l5=1 l6=0 l7=1 l8=1 l9=1
xj1 code_j1 code_pin rest={rest_j} l1=0 l2=1 l3=0 l4=0 l5=1 l6=0 l7=1 l8=1 l9=1
xj2 code_j2 code_pin rest={rest_j} l1=0 l2=1 l3=0 l4=0 l5=1 l6=0 l7=1 l8=1 l9=1
xrng code_rng code_pin rest={rest_rng} l1=1 l2=1 l3=1 l4=1 l5=1 l6=1 l7=0 l8=1 l9=0

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

.control
set wr_vecnames
set wr_singlescale
save v(code_i0) v(code_i1) v(code_i2) v(code_j0) v(code_j1) v(code_j2) v(code_rng)
+ v(xbench.xdut.vfvs) v(xbench.xdut.vtap) v(vout)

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

* (1,7) low
alterparam rest_rng = 0
alterparam rest_i = 0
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
wrdata dc_17l.txt i0 i1 i2 j0 j1 j2 rng vfvs vtap

* (1,7) high
alterparam rest_rng = 1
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

* (1,0) high
alterparam rest_j = 0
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

* code steps, VBAT below
tran 50u 256m 0 50u
let i0 = v(code_i0)
let i1 = v(code_i1)
let i2 = v(code_i2)
let j0 = v(code_j0)
let j1 = v(code_j1)
let j2 = v(code_j2)
let rng = v(code_rng)
let vfvs = v(xbench.xdut.vfvs)
let vtap = v(xbench.xdut.vtap)
let vout = v(vout)
wrdata below.txt i0 i1 i2 j0 j1 j2 rng vfvs vtap vout

* (8,0) to (1,7) and back, VBAT above
alterparam vbat = 4.55625
alterparam edge2 = 11m
reset
tran 50u 51m 0 50u
let i0 = v(code_i0)
let i1 = v(code_i1)
let i2 = v(code_i2)
let j0 = v(code_j0)
let j1 = v(code_j1)
let j2 = v(code_j2)
let rng = v(code_rng)
let vout = v(vout)
wrdata above.txt i0 i1 i2 j0 j1 j2 rng vout
.endc
.end
