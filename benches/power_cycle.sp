* power_cycle    VOUT one step below threshold after fast VDD ramps and VDD dropouts

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

* code, changed between runs: (8,0) high, then (6,0) low
.param i1=1 rng=1 vbat=4.44375

* The host's reference and bias are powered by VDD and reach their full
* values from VDD = 1.2 V on, so VREF and IBIAS are there before the end of
* a fast VDD ramp. VREF arrives through 35 kOhm, the largest source
* impedance of the datasheet (25 kOhm here and 10 kOhm in the fixture).
* The code pins follow VDD. VBAT is there throughout.
bvref vref_host 0 v = 0.6*min(1, max(0, v(vdd))/1.2)
rvref vref_host vref_source 25k
bibias 0 ibias i = 10n*min(1, max(0, v(vdd))/1.2)
ribias ibias 0 1g
vbat vbat_source 0 {vbat}
bload vdd_load 0 v = v(vdd)
bi0 code_i0 0 v = v(vdd)
bi1 code_i1 0 v = {i1}*v(vdd)
bi2 code_i2 0 v = v(vdd)
vj0 code_j0 0 0
vj1 code_j1 0 0
vj2 code_j2 0 0
brng code_rng 0 v = {rng}*v(vdd)

* VDD
* cycle runs: a 100 us ramp from 0 V, 40 ms, then VDD to 0 V for 50 us,
* 40 ms, and VDD to 0 V for 2 ms, 40 ms; each fall and return takes 10 us
* fast runs: VDD at 0 V until 90 us, a 10 us ramp, 40 ms; the run ends
* before the first fall
* Every run has VDD back at 100 us. The ramp's midpoint (t0, h x VDD)
* moves between the two.
.param t0=50u h=0.5
vdd vdd 0 pwl(0 0 {t0} {h*vdd} 100u {vdd} 40.1m {vdd} 40.11m 0 40.16m 0 40.17m {vdd}
+ 80.17m {vdd} 80.18m 0 82.18m 0 82.19m {vdd})

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

* The step limit is 50 us, as in the ready bench. A 5 us limit gave the
* same release and VFVS at the release at ss_rlow, and a 200 us limit left
* VFVS at 0 V after a dropout at ss_cold (power_cycle settle-timer record).

.control
set wr_vecnames
set wr_singlescale
save v(vout)

* (8,0) high, VBAT 4.44375 V
tran 50u 122.19m 0 50u
let vout = v(vout)
wrdata cycle80.txt vout
alterparam t0 = 90u
alterparam h = 0
reset
tran 50u 40.1m 0 50u
let vout = v(vout)
wrdata fast80.txt vout

* (6,0) low, VBAT 1.771875 V
alterparam i1 = 0
alterparam rng = 0
alterparam vbat = 1.771875
alterparam t0 = 50u
alterparam h = 0.5
reset
tran 50u 122.19m 0 50u
let vout = v(vout)
wrdata cycle60.txt vout
alterparam t0 = 90u
alterparam h = 0
reset
tran 50u 40.1m 0 50u
let vout = v(vout)
wrdata fast60.txt vout
.endc
.end
