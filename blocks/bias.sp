* ----------------------------------------------------------------------------
* bias.sp    IBIAS mirrors and cascode gate voltage
* ----------------------------------------------------------------------------

.subckt bias ibias vdd vss vbn vbp vcas

* ibias diode
xmn0   ibias vbn vss vss sky130_fd_pr__nfet_01v8  w=2    l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit sink, 5 nA/sq keeps it subthreshold
rtie   ibias vbn         sky130_fd_pr__res_generic_m1 w=1 l=1                        $ metal strap, vbn and ibias are one net

* pmos reference
xmn1   vbp   vbn vss vss sky130_fd_pr__nfet_01v8  w=1    l=4  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ half unit, 5 nA into the pmos diode
xmp0   vbp   vbp vdd vdd sky130_fd_pr__pfet_01v8  w=2    l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ pmos unit, 5 nA

* cascode gate
xmp1   vcas  vbp vdd vdd sky130_fd_pr__pfet_01v8  w=2    l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ pmos unit, 5 nA charges the M3 gates in about 1 ms
xmn2   vcas  vcas mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=7  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ long diode, dense current narrows the corner spread
xmn3   mid   mid  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=7  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ same as upper diode, vcas 0.9 to 1.3 V
xccas  vcas  vss       sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                   $ about 0.8 pF holds vcas against power-gate kicks

.ends
