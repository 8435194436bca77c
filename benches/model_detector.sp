* model_detector    Detector threshold at one code, VBAT ramped up and back

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.include @ROOT@/blocks/chitre.sp

* supplies and inputs
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
vbat vbat_source 0 pwl(@RAMP@)

* code pins
vi0 code_i0 0 @I0@
vi1 code_i1 0 @I1@
vi2 code_i2 0 @I2@
vj0 code_j0 0 @J0@
vj1 code_j1 0 @J1@
vj2 code_j2 0 @J2@
vrng code_rng 0 @RNG@

* The trapezoidal rule gave a one-step false swing of vfvs and the divider
* string as the comparator switched at ss_cold; gear does not. The KLU
* solver took three quarters of the time of the default sparse solver, but
* at code (1,0) high and tt it left VFVS below ground from the comparator's
* edge on (design failures, note 36), so the default solver stays. The bench
* refuses a run whose operating point fell back to a transient op, and each
* gmin step may take 1000 Newton iterations (itl2). The operating point skips
* the plain Newton attempt and steps gmin by 100 (noopiter gminfactor=100),
* as in the core's sweep: at (1,0) high and tt the run took 47 in place of
* 54 CPU-seconds, with VOUT crossing VDD/2 at the same saved points and VFVS
* within 2 uV (design run on the circuits of commit c1fc373, extracted core,
* divider and comparator).
.option method=gear itl2=1000 noopiter gminfactor=100

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

.control
set wr_vecnames
set wr_singlescale
save v(vbat_source) v(vout) v(xbench.xdut.vfvs) v(xbench.xdut.vtap)
tran @STEP@ @STOP@ 0 @STEP@
linearize v(vbat_source) v(vout) v(xbench.xdut.vfvs) v(xbench.xdut.vtap)
let vbat = v(vbat_source)
let vout = v(vout)
let vfvs = v(xbench.xdut.vfvs)
let vtap = v(xbench.xdut.vtap)
wrdata detector.txt vbat vout vfvs vtap
.endc
.end
