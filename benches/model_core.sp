* model_core    VFVS at all 64 codes, FVS core with decoder and bias

* The code number n = 1..64 is swept as in fvs_steps, VFVS rising with n:
* n = 8*(i-1) + 8 - j, so I = floor((n-1)/8) and J = 7 - mod(n-1, 8).

.include @HEADER@
.include @NETLIST@

* supplies and inputs
vdd vdd 0 {vdd}
vref vref_source 0 0.6
rvref vref_source vref 10k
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

* code pins through the fixture's impedance
ri0 code_i0 i0 1k
ri1 code_i1 i1 1k
ri2 code_i2 i2 1k
rj0 code_j0 j0 1k
rj1 code_j1 j1 1k
rj2 code_j2 j2 1k
rrng code_rng rng 1k

* blocks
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
xbias ibias vdd 0 vbn vbp vcas bias

* Newton from the previous point does not converge at a new code, so each
* point goes straight to gmin stepping, in steps of 100. The Newton limit of
* a gmin step (itl2) stays at its default of 50: sixteen codes at tt took
* 9.4 CPU-seconds with it and 12.5 with 1000, with the same VFVS to 4 nV
* (design runs of the deck filled in by the model bench, extracted core).
.option noopiter gminfactor=100

.control
set wr_vecnames
set wr_singlescale
save v(n) v(vfvs) v(vref)
dc vx @FIRST@ @LAST@ 1
let code = v(n)
let vfvs = v(vfvs)
let vref = v(vref)
wrdata core.txt code vfvs vref
.endc
.end
