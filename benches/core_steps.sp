* core_steps    VFVS at all 64 codes, drawn FVS core alone

* One DC sweep of the code number n = 1..64, VFVS rising with n:
* coarse index k = floor((n-1)/8) selects selc[k], fine index
* j = 7 - mod(n-1, 8) selects self[j], and selfb[j] low powers subtractor j.
* The cascode gate comes from the bias block on a 10 nA IBIAS.

.include $ROOT/blocks/bias.sp

* supplies and references
vdd vdd 0 {vdd}
vref vref_source 0 0.6
rvref vref_source vref 10k
iibias 0 ibias 10n
ribias ibias 0 1g
xbias ibias vdd 0 vbn vbp vcas bias
vx x 0 1

* code decode
* Every floor() has half a step of margin. Under gmin stepping these nodes
* sit about 1e-14 V off their integers, and a floor() of an exact integer
* flipped a bit, so stepping converged at a wrong code and failed.
bn n 0 v = floor(v(x) + 0.5)
bcoarse coarse 0 v = floor((v(n) - 0.5)/8)
bfine fine 0 v = 7 - (v(n) - 1 - 8*v(coarse))

* select lines through the decoder's source impedance
.subckt line source pin
rline source pin 1k
cline pin 0 20f
.ends line

bc0 sc0 0 v = {vdd}*(v(coarse) > -0.5 && v(coarse) < 0.5)
bc1 sc1 0 v = {vdd}*(v(coarse) > 0.5 && v(coarse) < 1.5)
bc2 sc2 0 v = {vdd}*(v(coarse) > 1.5 && v(coarse) < 2.5)
bc3 sc3 0 v = {vdd}*(v(coarse) > 2.5 && v(coarse) < 3.5)
bc4 sc4 0 v = {vdd}*(v(coarse) > 3.5 && v(coarse) < 4.5)
bc5 sc5 0 v = {vdd}*(v(coarse) > 4.5 && v(coarse) < 5.5)
bc6 sc6 0 v = {vdd}*(v(coarse) > 5.5 && v(coarse) < 6.5)
bc7 sc7 0 v = {vdd}*(v(coarse) > 6.5 && v(coarse) < 7.5)
bf0 sf0 0 v = {vdd}*(v(fine) > -0.5 && v(fine) < 0.5)
bf1 sf1 0 v = {vdd}*(v(fine) > 0.5 && v(fine) < 1.5)
bf2 sf2 0 v = {vdd}*(v(fine) > 1.5 && v(fine) < 2.5)
bf3 sf3 0 v = {vdd}*(v(fine) > 2.5 && v(fine) < 3.5)
bf4 sf4 0 v = {vdd}*(v(fine) > 3.5 && v(fine) < 4.5)
bf5 sf5 0 v = {vdd}*(v(fine) > 4.5 && v(fine) < 5.5)
bf6 sf6 0 v = {vdd}*(v(fine) > 5.5 && v(fine) < 6.5)
bf7 sf7 0 v = {vdd}*(v(fine) > 6.5 && v(fine) < 7.5)
bcb0 scb0 0 v = {vdd} - v(sc0)
bcb1 scb1 0 v = {vdd} - v(sc1)
bcb2 scb2 0 v = {vdd} - v(sc2)
bcb3 scb3 0 v = {vdd} - v(sc3)
bcb4 scb4 0 v = {vdd} - v(sc4)
bcb5 scb5 0 v = {vdd} - v(sc5)
bcb6 scb6 0 v = {vdd} - v(sc6)
bcb7 scb7 0 v = {vdd} - v(sc7)
bfb0 sfb0 0 v = {vdd} - v(sf0)
bfb1 sfb1 0 v = {vdd} - v(sf1)
bfb2 sfb2 0 v = {vdd} - v(sf2)
bfb3 sfb3 0 v = {vdd} - v(sf3)
bfb4 sfb4 0 v = {vdd} - v(sf4)
bfb5 sfb5 0 v = {vdd} - v(sf5)
bfb6 sfb6 0 v = {vdd} - v(sf6)
bfb7 sfb7 0 v = {vdd} - v(sf7)

xlc0 sc0 selc0 line
xlc1 sc1 selc1 line
xlc2 sc2 selc2 line
xlc3 sc3 selc3 line
xlc4 sc4 selc4 line
xlc5 sc5 selc5 line
xlc6 sc6 selc6 line
xlc7 sc7 selc7 line
xlcb0 scb0 selcb0 line
xlcb1 scb1 selcb1 line
xlcb2 scb2 selcb2 line
xlcb3 scb3 selcb3 line
xlcb4 scb4 selcb4 line
xlcb5 scb5 selcb5 line
xlcb6 scb6 selcb6 line
xlcb7 scb7 selcb7 line
xlf0 sf0 self0 line
xlf1 sf1 self1 line
xlf2 sf2 self2 line
xlf3 sf3 self3 line
xlf4 sf4 self4 line
xlf5 sf5 self5 line
xlf6 sf6 self6 line
xlf7 sf7 self7 line
xlfb0 sfb0 selfb0 line
xlfb1 sfb1 selfb1 line
xlfb2 sfb2 selfb2 line
xlfb3 sfb3 selfb3 line
xlfb4 sfb4 selfb4 line
xlfb5 sfb5 selfb5 line
xlfb6 sfb6 selfb6 line
xlfb7 sfb7 selfb7 line

* core under test, loaded like the comparator input
xdut vref 0 vdd vcas selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7
+ selcb0 selcb1 selcb2 selcb3 selcb4 selcb5 selcb6 selcb7
+ self0 self1 self2 self3 self4 self5 self6 self7
+ selfb0 selfb1 selfb2 selfb3 selfb4 selfb5 selfb6 selfb7 vfvs vj7 fvs_core
cload vfvs 0 100f

* Newton from the previous point does not converge at a new code, so each
* point goes straight to gmin stepping, in steps of 100. The Newton limit of
* a gmin step (itl2) stays at its default of 50: at tt the sweep took 24 s
* with it, 29 s with 200 and 43 s with 1000, with the same steps to 0.02 uV
* (design runs, extracted core).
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
