* ----------------------------------------------------------------------------
* outstage.sp    Starved Schmitt output stage with power-on hold
* ----------------------------------------------------------------------------

.subckt outstage in vdd vss vref vbn vbp nchg ref vout

* supply detector
xmdp   dok   vref vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ conducts the sink current once vdd exceeds vref by about 0.8 V at 27 C
xmdn   dok   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit width, about 2 nA sink from the ibias mirror

* reference detector
xmep   vrlo  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 nA pull-up, vrlo high while vref is absent
xmen   vrlo  vref vss  vss sky130_fd_pr__nfet_01v8 w=1    l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate only on vref, sized for a trip near 0.4 V at 27 C
xmiv_n vrok  vrlo vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossover current on slow edges
xmiv_p vrok  vrlo vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossover current on slow edges

* timer reset, high while either detector is low or a code change is seen
xmra_p rst   dok  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-up
xmrb_p rst   vrok vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-up
xmrc_p rst   nchg vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-up
xmra_n rst   dok  rmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-down
xmrb_n rmid  vrok rmid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-down
xmrc_n rmid2 nchg vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nand pull-down

* reference clamp
* While the supply or VREF is missing, and for a moment after a code change,
* the reference input is held at VSS, so that VFVS settles from below,
* where the subtractor follower is fast. It falls at only the subtractor's
* picoamperes when it starts high.
xmcl   ref   rst  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=1 for pA leakage at 85 C

* timer
xmtc   vt    vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit width, a fifth of a unit, about 1 nA and none without ibias
xmtr   vt    rst  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset switch
xct    vt    vss       sky130_fd_pr__cap_mim_m3_1 w=44 l=44                                 $ about 3.9 pF, 3.5 ms to half vdd at 27 C

* timer threshold
xmt1_n tdb   vt   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossover current while vt ramps
xmt1_p tdb   vt   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crossover current while vt ramps
xmt2_n rel   tdb  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ release, high when the hold is over
xmt2_p rel   tdb  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak against its load cap
xcr    rel   vss       sky130_fd_pr__cap_mim_m3_1 w=5  l=5                                  $ holds rel low while vdd ramps

* starved schmitt inverter with hold
* The supply detector gates this stage directly as well as through the timer reset. With the
* timer alone, a 1 s ramp at ff and 85 C released near 0.27 V, because the timer completed
* while the logic was still subthreshold.
xmsp0  p0    vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, 5 nA pull-up limit
xmsp1  p1    in   p0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ schmitt stack
xmsp2  a     in   p1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ schmitt stack
xmsp3  p1    a    vss  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ schmitt feedback
xmsn2  a     in   n1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ schmitt stack
xmsn1  n1    in   n2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ schmitt stack
xmsn3  n1    a    vdd  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ schmitt feedback
xmsnh  n2    rel  n4   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the pull-down while held
xmsnd  n4    dok  n3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ supply detector also opens it
xmsn0  n3    vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit, 10 nA pull-down limit
xmsph  a     rel  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unstarved hold pull-up
xmspd  a     dok  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold pull-up from the supply detector
xca    a     vdd       sky130_fd_pr__cap_mim_m3_1 w=5  l=5                                  $ a follows vdd during the ramp

* final inverter
xmon   vout  a    vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down wins at low vdd
xmop   vout  a    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 50 fF edge well under 1 us

.ends
