* ----------------------------------------------------------------------------
* outstage.sp    Starved Schmitt output stage, power-on hold, code blank
* ----------------------------------------------------------------------------

.subckt outstage in vdd vss vref vbn vbp nchg ref vj7 vout

* supply detector
xmdp   dok   vref vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ conducts the sink current once vdd exceeds vref by about 0.8 V at 27 C
xmdn   dok   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit width, about 2 nA sink from the ibias mirror

* reference detector
xmep   vrlo  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 nA pull-up, vrlo high while vref is absent
xmen   vrlo  vref vss  vss sky130_fd_pr__nfet_01v8 w=1    l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate only on vref, sized for a trip near 0.4 V at 27 C
xmiv_n vrok  vrlo vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossover current on slow edges
xmiv_p vrok  vrlo vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossover current on slow edges

* clamp enable, high while either detector is low or a code change is seen
xmra_p rst   dok  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-up
xmrb_p rst   vrok vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-up
xmrc_p rst   nchg vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-up
xmra_n rst   dok  rmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-down
xmrb_n rmid  vrok rmid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-down
xmrc_n rmid2 nchg vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-down

* power reset, high while either detector is low
xmqa_p rstp  dok  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-up, as the clamp enable
xmqb_p rstp  vrok vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-up, as the clamp enable
xmqa_n rstp  dok  qmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-down, as the clamp enable
xmqb_n qmid  vrok vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-down, as the clamp enable

* code change pulse, high for the detector's delay
xmcg_n chg   nchg vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter
xmcg_p chg   nchg vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter

* reference clamp
* While the supply or VREF is missing, and for a moment after a code change,
* the reference input is held at VSS, so that VFVS settles from below,
* where the subtractor follower is fast. It falls at only the subtractor's
* picoamperes when it starts high.
xmcl   ref   rst  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1 for pA leakage at 85 C

* timer
* The power reset restarts the hold. A code change restarts it only while
* the hold is still running, and otherwise starts the code blank below.
xmtc   vt    vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit width, a fifth of a unit, about 1 nA and none without ibias
xmtr   vt    rstp vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset switch
xmtx   vt    chg  tx   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ code change reset, as the reset switch
xmty   tx    tdb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only while the hold runs
xct    vt    vss       sky130_fd_pr__cap_mim_m3_1 w=44 l=44                                 $ about 3.9 pF, 3.5 ms to half vdd at 27 C

* settle timer
* The released reference rises from VSS and its last millivolts follow the
* subtractor's C/gm, 11 ms at ss, -40 C. A copy of a finger of the
* subtractor's lower device discharges vs at a fixed multiple of the
* subtractor's current, so the hold lasts a fixed multiple of that time
* constant wherever the subtractor is slow and adds little where it is
* fast. The copy sits on the j = 7 tap, where it carries about five times
* the j = 0 current at -40 C, so the capacitor outweighs its drain junction.
* vs is held at VDD while the hold timer runs, and the settle timer starts
* only once vt nears VDD, so every restart of the hold (power reset or code
* change during the hold) also restarts this timer from a full VDD, however
* fast VDD fell or rose. The capacitor is sized at the low capacitor corner,
* where VOUT one step below (8,0) high must read low at the release with
* VFVS settling as at ss, -40 C; the capacitor goes to VDD, so vs follows
* VDD where the supply still moves when the timer starts.
xmsr   vs    vj7  vss  vss sky130_fd_pr__nfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.6 ps=220.6 $ a finger of M2's bottom, about 23 pA at ss, -40 C
xmsc   vs    vt   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds vs at vdd until vt nears vdd less |Vtp| (1.0 V at ss, -40 C, 1.62 V)
xcs    vdd   vs        sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                 $ about 0.52 pF, 29 ms to sd at ss, -40 C, 23 ms there with capacitors low
xms1_n sd    vs   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossover current while vs ramps
xms1_p sd    vs   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossover current while vs ramps

* timer threshold, a nand of the hold timer and the settle timer
xmt1_n tdb   vt   tm   vss sky130_fd_pr__nfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossover current while vt ramps
xmt3_n tm    sd   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the hold input
xmt1_p tdb   vt   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossover current while vt ramps
xmt3_p tdb   sd   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the hold input
xmt2_n rel   tdb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ release, high when the hold is over
xmt2_p rel   tdb  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak against its load cap
xcr    rel   vss       sky130_fd_pr__cap_mim_m3_1 w=5  l=5                                  $ holds rel low while vdd ramps

* code blank timer
* The same capacitor as the hold, charged at about a tenth of the hold
* current from a 1:16 PMOS mirror fed by an NMOS unit on the bias line, so
* the blank lasts about ten holds and outlasts the subtractor's 11 ms
* settling tail at ss, -40 C: 33.6, 33.1 and 33.3 ms at tt, ss_cold and
* ff_hot (design runs of the code-change bench that then stepped VOUT alone,
* extracted core). All mirror devices
* are w=1 l=20, clear of the narrow-width shift, so the ratio holds over
* corners and temperature; the mirror has no inner node, where fourteen
* hold sources in series slowed every operating point (design failures,
* note 34). The capacitor is kept charged while the hold runs, and a code
* change discharges it only after the release.
xmbn   bg    vbn  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the diode from the bias line
xmbd   bg    bg   vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ mirror diode, sixteen units
xmbo   vb    bg   vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, a sixteenth of the sink into the blank capacitor
xmbh   vb    rel  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ no blank while the hold runs
xmbx   vb    chg  bx   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ code change reset, as the reset switch
xmby   bx    rel  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only after the release
xcb    vb    vss       sky130_fd_pr__cap_mim_m3_1 w=44 l=44                                 $ about 3.9 pF, as the hold

* blank threshold
xmb1_n bdb   vb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossover current while vb ramps
xmb1_p bdb   vb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossover current while vb ramps
* The change pulse cuts the stage at once, because the clamp pulls vfvs low
* and the comparator can turn before vb has fallen through bdb's threshold.
xmb2_n bon   bdb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor, high when the blank is over
xmb3_n bon   chg  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor, low during the change pulse
xmb2_p bm    bdb  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor pull-up
xmb3_p bon   chg  bm   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor pull-up
xmb4_n bcut  bon  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ high during a blank or pulse
xmb4_p bcut  bon  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ high during a blank or pulse

* starved schmitt inverter with hold
* The supply detector gates this stage directly as well as through the timer reset. With the
* timer alone, a 1 s ramp at ff and 85 C released near 0.27 V, because the timer completed
* while the logic was still subthreshold. During a code blank both stacks are cut from a
* and the keeper holds it.
xmsp0  p0    vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, 5 nA pull-up limit
xmsp1  p1    in   p0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ schmitt stack
xmsp2  pb    in   p1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ schmitt stack
xmsp3  p1    a    vss  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ schmitt feedback
xmspb  a     bcut pb   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the pull-up during a blank
xmsn2  a     in   n1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ schmitt stack
xmsn1  n1    in   n2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ schmitt stack
xmsn3  n1    a    vdd  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ schmitt feedback
xmsnb  n2    bon  n5   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the pull-down during a blank
xmsnh  n5    rel  n4   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the pull-down while held
xmsnd  n4    dok  n3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ supply detector also opens it
xmsn0  n3    vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit, 10 nA pull-down limit
xmsph  a     rel  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unstarved hold pull-up
xmspd  a     dok  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold pull-up from the supply detector
xca    a     vdd       sky130_fd_pr__cap_mim_m3_1 w=5  l=5                                  $ a follows vdd during the ramp

* keeper, a clocked inverter from vout back to a during a blank
* It draws from the stage's own starved sources, p0 and n3, so it holds a
* with nanoamperes. With a full-strength keeper (w=0.42 l=1 from the rails)
* the loop of a and vout could slew a across the supply within a 30 ns time
* step, and after a Newton failure at the comparator's edge the simulator
* settled in that flipped state (design run of the code-change bench that then
* stepped VOUT alone, ss_cold).
xmkp1  kp    vout p0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper pull-up, from the 5 nA source
xmkp2  a     bon  kp   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on during a blank
xmkn2  a     bcut kn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on during a blank
xmkn1  kn    vout n3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper pull-down, into the 10 nA sink

* final inverter
xmon   vout  a    vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down wins at low vdd
xmop   vout  a    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 50 fF edge well under 1 us

.ends
