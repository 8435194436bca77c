* fvs_steps    VFVS at all 64 codes, high range, whole detector

* One DC sweep of the code number n = 1..64, VFVS rising with n:
* n = 8*(i-1) + 8 - j, so I = floor((n-1)/8) and J = 7 - mod(n-1, 8).
* VBAT sits at 0 V, so the comparator only loads VFVS.

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* supplies and inputs
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
vbat vbat_source 0 0
vx x 0 1

* code decode
* Every floor() has half a step of margin. Under gmin stepping these nodes
* sit about 1e-14 V off their integers, and a floor() of an exact integer
* flipped a bit, so stepping converged at a wrong code and failed.
bn n 0 v = floor(v(x) + 0.5)
bcoarse coarse 0 v = floor((v(n) - 0.5)/8)
bfine fine 0 v = 7 - (v(n) - 1 - 8*v(coarse))
bi0 code_i0 0 v = {vdd}*(floor(v(coarse) + 0.5) - 2*floor((v(coarse) + 0.5)/2))
bi1 code_i1 0 v = {vdd}*(floor((v(coarse) + 0.5)/2) - 2*floor((v(coarse) + 0.5)/4))
bi2 code_i2 0 v = {vdd}*floor((v(coarse) + 0.5)/4)
bj0 code_j0 0 v = {vdd}*(floor(v(fine) + 0.5) - 2*floor((v(fine) + 0.5)/2))
bj1 code_j1 0 v = {vdd}*(floor((v(fine) + 0.5)/2) - 2*floor((v(fine) + 0.5)/4))
bj2 code_j2 0 v = {vdd}*floor((v(fine) + 0.5)/4)
vrng code_rng 0 {vdd}

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

* Newton from the previous point does not converge at a new code, so each
* point goes straight to gmin stepping, in steps of 100. The Newton limit
* of a gmin step (itl2) stays at its default of 50 here: with 1000 the
* sweep at ff_hot and -40 C ran past its 30-minute limit in CI, and with
* 200 the sweep at ss_cold and 85 C had done 17 of its 64 codes after
* 8.5 minutes (design run, extracted core).
.option noopiter gminfactor=100

.control
set wr_vecnames
set wr_singlescale
save v(n) v(xbench.xdut.vfvs)
dc vx 1 64 1
let code = v(n)
let vfvs = v(xbench.xdut.vfvs)
wrdata steps.txt code vfvs
.endc
.end
