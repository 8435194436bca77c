* detect    VOUT at the ideal threshold -+ 2 steps, all 128 settings

* One DC sweep of a setting index x = 0..255: setting s = floor(x/2) gives
* I = s[2:0], J = s[5:3], RNG = s[6]; x even puts VBAT 2 steps below the
* ideal threshold (VOUT must be low), x odd 2 steps above (VOUT high). At
* 2 steps of overdrive (12.5 mV at the comparator input) the hysteresis is
* not bistable, so each operating point has one solution, and the sweep
* may be cut into pieces that run side by side: tools/detect_bench.py fills
* in the marked fields, runs the pieces and joins their rows. Most
* points need gmin stepping (several seconds each at gmin = 1e-15).

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.include @ROOT@/blocks/chitre.sp

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
vx x 0 0

* setting decode
* Every floor() has half a step of margin. Under gmin stepping these nodes
* sit about 1e-14 V off their integers, and a floor() of an exact integer
* flipped a bit, so stepping converged at a wrong code and failed.
bs s 0 v = floor((v(x) + 0.5)/2)
bside side 0 v = v(x) - 2*v(s)
bi0 code_i0 0 v = {vdd}*(floor(v(s) + 0.5)       - 2*floor((v(s) + 0.5)/2))
bi1 code_i1 0 v = {vdd}*(floor((v(s) + 0.5)/2)  - 2*floor((v(s) + 0.5)/4))
bi2 code_i2 0 v = {vdd}*(floor((v(s) + 0.5)/4)  - 2*floor((v(s) + 0.5)/8))
bj0 code_j0 0 v = {vdd}*(floor((v(s) + 0.5)/8)  - 2*floor((v(s) + 0.5)/16))
bj1 code_j1 0 v = {vdd}*(floor((v(s) + 0.5)/16) - 2*floor((v(s) + 0.5)/32))
bj2 code_j2 0 v = {vdd}*(floor((v(s) + 0.5)/32) - 2*floor((v(s) + 0.5)/64))
brng code_rng 0 v = {vdd}*floor((v(s) + 0.5)/64)

* ideal threshold: VFVS = (i + 2 - j/8)/12 x 0.6 V, times 9 (high) or 4.5 (low)
bi ival 0 v = floor(v(s) + 0.5) - 8*floor((v(s) + 0.5)/8) + 1
bj jval 0 v = floor((v(s) + 0.5)/8) - 8*floor((v(s) + 0.5)/64)
bgain gain 0 v = 4.5 + 4.5*floor((v(s) + 0.5)/64)
bvbat vbat_source 0 v = v(gain)*((v(ival) + 2 - v(jval)/8)/12*0.6 + (2*v(side) - 1)*2*0.00625)

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

* Newton from the previous point does not converge at a new code, so each
* point goes straight to gmin stepping, in steps of 100, with up to 1000
* Newton iterations a step (itl2). With the earlier fourteen-device blank
* stack, the default of 50 made eight points take 2.3 times as long at tt;
* with the present circuit sixteen points took 38 CPU-seconds either way,
* with the same levels (design runs, extracted core).
.option noopiter gminfactor=100 itl2=1000

.control
set wr_vecnames
set wr_singlescale
save v(side) v(vout) v(vbat_source)
dc vx @FIRST@ @LAST@ 1
let expect = v(side)
let vout = v(vout)
let vbat = v(vbat_source)
wrdata detect.txt expect vout vbat
.endc
.end
