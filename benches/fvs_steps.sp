* fvs_steps    VFVS at all 64 codes, high range, reference path

* One DC sweep of the code number n = 1..64, VFVS rising with n:
* n = 8*(i-1) + 8 - j, so I = floor((n-1)/8) and J = 7 - mod(n-1, 8).
* The tap sits at VSS, so the comparator only loads VFVS.

* The blocks are wired as in the top level, less three that are idle with
* VBAT at 0 V and a code held in each operating point. The divider holds the
* tap at VSS, so the tap is tied there. The change detector only drives the
* output stage, and the output stage reaches VFVS only through its clamp,
* which is off, so the bench holds the clamp alone, as drawn in the output
* stage. VFVS agreed with the fresh-clone CI run of f488405, which held the
* whole detector in the fixture, within 0.3 uV at 27 and 85 C and within
* 29 uV at -40 C, and the three temperatures took 54 to 82 CPU-seconds
* against 167 to 206 in that run, which shared the machine with about ten
* others (design runs at tt, extracted core).

* supplies and inputs
vdd vdd 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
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

* source impedances of the fixture
rvref vref_source vref 10k
ri0 code_i0 i0 1k
ri1 code_i1 i1 1k
ri2 code_i2 i2 1k
rj0 code_j0 j0 1k
rj1 code_j1 j1 1k
rj2 code_j2 j2 1k
rrng code_rng rng 1k

* reference path
xdecoder i0 i1 i2 j0 j1 j2 rng
+ selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7
+ selcb0 selcb1 selcb2 selcb3 selcb4 selcb5 selcb6 selcb7
+ self0 self1 self2 self3 self4 self5 self6 self7
+ selfb0 selfb1 selfb2 selfb3 selfb4 selfb5 selfb6 selfb7
+ rngh rngl vdd 0 decoder
xcore vref 0 vdd vcas
+ selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7
+ selcb0 selcb1 selcb2 selcb3 selcb4 selcb5 selcb6 selcb7
+ self0 self1 self2 self3 self4 self5 self6 self7
+ selfb0 selfb1 selfb2 selfb3 selfb4 selfb5 selfb6 selfb7
+ vfvs vj7 fvs_core
cw_vfvs vfvs 0 60f $ estimated wire from the core to the comparator
xcomparator vtap vfvs vdd 0 vbp vbn decision comparator
xclamp vfvs 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the output stage's clamp, off
xbias ibias vdd 0 vbn vbp vcas bias
vtap vtap 0 0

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
save v(n) v(vfvs)
dc vx 1 64 1
let code = v(n)
let vfvs = v(vfvs)
wrdata steps.txt code vfvs
.endc
.end
