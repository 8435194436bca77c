* ----------------------------------------------------------------------------
* chgdet.sp    Code-change pulse for the reference clamp
* ----------------------------------------------------------------------------

* ============================================================================
* Delayed copy of one code bit
* ============================================================================
* A starved inverter charges 0.2 pF from the bias mirrors, so the copy lags
* by about 20 to 40 us and draws no current once settled.

.subckt chgbit b pulse vdd vss vbn vbp
xmps   s1    vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, 5 nA
xmpi   d     b    s1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmni   d     b    s2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmns   s2    vbn  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit, 10 nA
xcd    d     vss       sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                  $ about 0.2 pF
xinv   d     vss  vss  vdd  vdd  bd sky130_fd_sc_hd__inv_1
xxor   b     bd   vss  vss  vdd  vdd  pulse sky130_fd_sc_hd__xor2_1
.ends chgbit

* ============================================================================
* Change detector
* ============================================================================
* nchg goes low for the delay after any edge of I or J. RNG does not move
* VFVS and is left out.

.subckt chgdet i0 i1 i2 j0 j1 j2 vdd vss vbn vbp nchg
xb0    i0    p0   vdd  vss  vbn  vbp chgbit
xb1    i1    p1   vdd  vss  vbn  vbp chgbit
xb2    i2    p2   vdd  vss  vbn  vbp chgbit
xb3    j0    p3   vdd  vss  vbn  vbp chgbit
xb4    j1    p4   vdd  vss  vbn  vbp chgbit
xb5    j2    p5   vdd  vss  vbn  vbp chgbit
xnor0  p0    p1   p2   vss  vss  vdd  vdd  q0 sky130_fd_sc_hd__nor3_1
xnor1  p3    p4   p5   vss  vss  vdd  vdd  q1 sky130_fd_sc_hd__nor3_1
xand   q0    q1   vss  vss  vdd  vdd  nchg sky130_fd_sc_hd__and2_1
.ends chgdet
