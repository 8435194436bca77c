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
xmp1   vcas  vbp vdd vdd sky130_fd_pr__pfet_01v8  w=1    l=8  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ quarter unit, about 1.2 nA
xmn2   vcas  vcas mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=7  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ long diode, dense current narrows the corner spread
xmn3   mid   mid  mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=7  ad=0.12  as=0.12  pd=1.42  ps=1.42  $ same as upper diode
xmn4   mid2  mid2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ wide lvt diode adds about 0.35 V: vcas 1.36 V at tt keeps M1 VDS near M2 VDS against DIBL

.ends
