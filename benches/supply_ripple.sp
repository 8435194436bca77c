* supply_ripple    VDD ripple at code (8,5) high, VBAT half a step to one side

* One detector on a rippling VDD, VBAT half a step (28.125 mV) below the ideal
* (8,5) high threshold, 9 x 0.46875 V, when @SIGN@ is -1 and above it when +1.
* tools/ripple_bench.py fills in the marked fields and runs the two sides
* side by side: they share nothing but the ideal VDD source, so each side is
* its own run, half the size of a run with both.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp
.include @ROOT@/blocks/chitre.sp

.param vthr=4.21875 half=28.125m
.param vmean=1.70 tquiet=20u fast=30m slow=70m

* ripple on VDD
* Each burst is a sine from tquiet, stopped by its negative a whole number of
* periods later, so every source stays an independent ngspice sine.
vdd_mean  vdd_a 0     {vmean}
vdd_fast  vdd_b vdd_a sin(0 {fast}  1meg {tquiet} 0)
vdd_fastx vdd_c vdd_b sin(0 {-fast} 1meg {tquiet + 1m} 0)
vdd_slow  vdd_d vdd_c sin(0 {slow}  10k  {tquiet} 0)
vdd_slowx vdd   vdd_d sin(0 {-slow} 10k  {tquiet + 2m} 0)

* quiet load supply, VREF and bias
vload vdd_load 0 {vmean}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g

* VBAT on this side
vbat vbat_source 0 {vthr + (@SIGN@)*half}

* code (8,5) high, pins tied to the rippling VDD
vi0 code_i0 vdd 0
vi1 code_i1 vdd 0
vi2 code_i2 vdd 0
vj0 code_j0 vdd 0
vj1 code_j1 0   0
vj2 code_j2 vdd 0
vrng code_rng vdd 0

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

* The default sparse solver: KLU was 15 % faster on the fast burst, but in
* the model bench it settled the detector in a false state with VFVS below
* ground (design failures, note 36). The bench refuses a run whose operating
* point fell back to a transient op, and each gmin step may take 1000 Newton
* iterations (itl2). A truncation-error factor (trtol) of 20 in place of 7
* allows longer steps: at tt the bench took 585 CPU-seconds in place of 824,
* with the same VOUT, VFVS's peak-to-peak within 0.4 uV and its mean shift
* within 4 uV (signoff sim design runs, extracted core, extraction included).
.option method=gear itl2=1000 trtol=20

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(vout) v(xbench.xdut.vfvs)

* Each burst starts from the operating point, which gives the settled state:
* the power-on hold released and VFVS at its level. The fast burst takes at
* least 10 points a period and runs alone, and the slow burst runs after it
* from the operating point again with a 2 us step limit.

* 1 MHz for 1 ms
alterparam slow = 0
reset
tran 100n 1.02m 0 100n
let vdd = v(vdd)
let vout = v(vout)
let vfvs = v(xbench.xdut.vfvs)
wrdata fast.txt vdd vout vfvs

* 10 kHz for 2 ms
alterparam fast = 0
alterparam slow = 70m
reset
tran 2u 2.02m 0 2u
let vdd = v(vdd)
let vout = v(vout)
let vfvs = v(xbench.xdut.vfvs)
wrdata slow.txt vdd vout vfvs
.endc
.end
