* ----------------------------------------------------------------------------
* divider.sp    VBAT divider, nine 12 MOhm units and range switches
* ----------------------------------------------------------------------------
* Each 12 MOhm unit (0.35 x 1630 um) is drawn as four 407.5 um segments, so
* its capacitance is spread along it. The kit's combined library, which the
* sign-off runs load, gives the resistor only its area capacitance (12.8 fF
* a segment at tt), and Magic's extraction of the drawn divider adds only
* the wire coupling. The edge part (55.27 aF/um a side in the kit's
* extraction rules, about 45 fF a segment) is in no netlist, so the
* extracted lag is optimistic (open list). Ideal loads for it are left out
* here, because LVS compares this subcircuit with the layout.

.subckt divider vbat vss rng rngb vtap

* string, bottom up
xr1 n1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5 $ narrow for low capacitance
xr2 n2 n1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr3 n3 n2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr4 n4 n3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr5 n5 n4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr6 n6 n5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr7 n7 n6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr8 n8 n7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr9 n9 n8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr10 n10 n9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr11 n11 n10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr12 n12 n11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr13 n13 n12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr14 n14 n13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr15 n15 n14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr16 n16 n15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr17 n17 n16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr18 n18 n17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr19 n19 n18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr20 n20 n19 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr21 n21 n20 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr22 n22 n21 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr23 n23 n22 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr24 n24 n23 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr25 n25 n24 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr26 n26 n25 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr27 n27 n26 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr28 n28 n27 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr29 n29 n28 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr30 n30 n29 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr31 n31 n30 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr32 n32 n31 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr33 n33 n32 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr34 n34 n33 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr35 n35 n34 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5
xr36 vbat n35 vss sky130_fd_pr__res_xhigh_po w=0.35 l=407.5

* range switches
* NMOS only, so no junction conducts while VDD is off and VBAT is present.
xsh n4 rng vtap vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one-unit tap, L=2 for pA leakage
xsl n8 rngb vtap vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two-unit tap
.ends divider
