* ready    Time to a valid VOUT after a 100 us VDD ramp, VBAT one step above and one step below threshold

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* ramp, code and VBAT, changed between runs
.param tramp=100u i1=1 j0=1 j2=1 rng=1 vbat=4.275

* supplies and inputs
* VREF, IBIAS and the code pins come up with VDD, while VBAT is there from the start.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vload vdd_load 0 pwl(0 0 {tramp} {vdd})
vref vref_source 0 pwl(0 0 {tramp} 0.6)
iibias 0 ibias pwl(0 0 {tramp} 10n)
ribias ibias 0 1g
vbat vbat_source 0 {vbat}

* code (8,5) or (8,0) high, or (6,0) low
vi0 code_i0 0 pwl(0 0 {tramp} {vdd})
vi1 code_i1 0 pwl(0 0 {tramp} {i1*vdd})
vi2 code_i2 0 pwl(0 0 {tramp} {vdd})
vj0 code_j0 0 pwl(0 0 {tramp} {j0*vdd})
vj1 code_j1 0 0
vj2 code_j2 0 pwl(0 0 {tramp} {j2*vdd})
vrng code_rng 0 pwl(0 0 {tramp} {rng*vdd})

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

* The step limit is 50 us to save CPU. It gave the same ready times as
* 20 us to 4 us at every corner (design runs against the fresh-clone CI run
* of commit 8b8b9e3, extracted core). The start-up benches keep 20 us: with
* 50 us the peak of VOUT at ss_cold read 11.4 mV in place of 17.1 mV.
* At ss, -40 C the hold waits about 35 ms for the reference to settle, so
* every run lasts 40 ms.

.control
set wr_vecnames
set wr_singlescale
save v(vout)

* one step above: code (8,5) high, VBAT 4.275 V
tran 50u 40m 0 50u
let vout = v(vout)
wrdata ready85.txt vout

* one step above: code (8,0) high, VBAT 4.55625 V
alterparam j0 = 0
alterparam j2 = 0
alterparam vbat = 4.55625
reset
tran 50u 40m 0 50u
let vout = v(vout)
wrdata ready80.txt vout

* one step below: code (8,0) high, VBAT 4.44375 V
alterparam vbat = 4.44375
reset
tran 50u 40m 0 50u
let vout = v(vout)
wrdata below80.txt vout

* one step below: code (6,0) low, VBAT 1.771875 V
alterparam i1 = 0
alterparam rng = 0
alterparam vbat = 1.771875
reset
tran 50u 40m 0 50u
let vout = v(vout)
wrdata below60.txt vout
.endc
.end
