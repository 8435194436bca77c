* code_change_vout    VOUT through code changes, VBAT one step from both thresholds

* Each case starts from the operating point at (8,0) high, with VOUT settled
* and the hold released, and steps to (1,7) high and back. VBAT lies one
* step above both thresholds in the first case and one step below both in
* the second, so VOUT must keep its level through both blanks. The second
* case then steps to (1,7) low, whose threshold lies below VBAT, to show that
* the blank ends and VOUT follows the new comparison.

* The trapezoidal rule rang at the change detector's pulse and flipped the
* keeper in a false step at ff_hot; gear does not, as in the threshold benches.
.option method=gear

* A 50 us step limit gave the same figures as 20 us at every corner, in two
* thirds of the CPU time (design runs, extracted core). Before the keeper
* was starved (design failures, note 35) it flipped at ff_hot with 50 us.
* With the starved keeper, 100 us still let VOUT rise 3.6 ms into the first
* blank below both thresholds at ss_cold, so the limit stays at 50 us. The
* edges are 40 ms apart, so each blank (33.6 ms at tt) has ended for at
* least 6 ms before the next edge or the end of the run.

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* edge times, rise time and VBAT
.param rise=10n
.param edge1=1m edge2=41m edge3=81m
.param vbat=4.55625

* one code pin, level l1 before edge1 to l4 after edge3
.subckt code_pin pin l1=0 l2=0 l3=0 l4=0
vpin pin 0 pwl(0 {l1*vdd}
+ {edge1} {l1*vdd} {edge1+rise} {l2*vdd} {edge2} {l2*vdd} {edge2+rise} {l3*vdd}
+ {edge3} {l3*vdd} {edge3+rise} {l4*vdd})
.ends code_pin

* supplies and inputs
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
vbat vbat_source 0 {vbat}

* codes (8,0) high, (1,7) high, (8,0) high, (1,7) low
xi0 code_i0 code_pin l1=1 l2=0 l3=1 l4=0
xi1 code_i1 code_pin l1=1 l2=0 l3=1 l4=0
xi2 code_i2 code_pin l1=1 l2=0 l3=1 l4=0
xj0 code_j0 code_pin l1=0 l2=1 l3=0 l4=1
xj1 code_j1 code_pin l1=0 l2=1 l3=0 l4=1
xj2 code_j2 code_pin l1=0 l2=1 l3=0 l4=1
xrng code_rng code_pin l1=1 l2=1 l3=1 l4=0

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

.control
set wr_vecnames
set wr_singlescale
save v(code_i0) v(code_i1) v(code_i2) v(code_j0) v(code_j1) v(code_j2) v(code_rng) v(vout)

* VBAT one step above both thresholds, two changes
tran 50u 81m 0 50u
let i0 = v(code_i0)
let i1 = v(code_i1)
let i2 = v(code_i2)
let j0 = v(code_j0)
let j1 = v(code_j1)
let j2 = v(code_j2)
let rng = v(code_rng)
let vout = v(vout)
wrdata above.txt i0 i1 i2 j0 j1 j2 rng vout

* VBAT one step below both thresholds, then (1,7) low
alterparam vbat = 0.9
reset
tran 50u 121m 0 50u
let i0 = v(code_i0)
let i1 = v(code_i1)
let i2 = v(code_i2)
let j0 = v(code_j0)
let j1 = v(code_j1)
let j2 = v(code_j2)
let rng = v(code_rng)
let vout = v(vout)
wrdata below.txt i0 i1 i2 j0 j1 j2 rng vout
.endc
.end
