* ----------------------------------------------------------------------------
* fvs_core.sp    FVS reference: string, MUXes and subtractors
* ----------------------------------------------------------------------------

* ============================================================================
* Transmission gate
* ============================================================================
* Long channels keep the off leakage of the seven idle gates small at 85 C.

.subckt fvs_gate a b sel selb vdd vss
xn a sel  b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=1 for pA leakage
xp a selb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes 0.1-0.6 V with the NMOS
.ends fvs_gate

* ============================================================================
* Pass switch
* ============================================================================
* The fine MUX passes 0.1 to 0.5 V only, so an NMOS alone is enough. A PMOS
* here leaked 2 pA of GIDL into vsub at -40 C (VDD on its gate, vsub on its
* drain), 8 % of the subtractor current and 2 mV of VFVS at code (1,0).

.subckt fvs_pass a b sel vss
xn a sel b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=1 for pA leakage
.ends fvs_pass

* ============================================================================
* Subtractor
* ============================================================================
* M1 and M2 carry one current, so equal VGS gives vsub = vref1 - vj. Each is
* four 110 um fingers, so the 10 pA floor at ss, -40 C holds at j = 0 (VGS 100 mV).
* M1 sits in an isolated p-well tied to vsub to cancel its body effect.
* Each device is a self-cascode: a wide L = 0.5 top on the same gate takes the
* drain swing, so the L = 2 bottom sees about 2 VT. M1's drain stays near
* 0.65 V while M2's drain is vsub (0.1 to 0.5 V), and the top cuts the DIBL
* error of that difference about four times.

.subckt fvs_subtractor vref1 vj vdd vcas enb vsub vss
xm1a n1 vref1 vsub vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.6 ps=220.6 $ W/L 220 in all, 10 pA at ss j=0
xm1b n1 vref1 vsub vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.6 ps=220.6 $ L=2 for low DIBL
xm1c n1 vref1 vsub vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.6 ps=220.6 $ 880 um2 for 0.3 mV pair sigma
xm1d n1 vref1 vsub vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t00 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6 $ self-cascode top, 16 fingers
xm1t01 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t02 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t03 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t04 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t05 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t06 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t07 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t08 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t09 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t10 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t11 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t12 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t13 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t14 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm1t15 drain1 vref1 n1 vsub sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2a n2 vj vss vss sky130_fd_pr__nfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.6 ps=220.6 $ same geometry as M1
xm2b n2 vj vss vss sky130_fd_pr__nfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2c n2 vj vss vss sky130_fd_pr__nfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2d n2 vj vss vss sky130_fd_pr__nfet_01v8_lvt w=110 l=2 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t00 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6 $ self-cascode top, 16 fingers
xm2t01 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t02 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t03 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t04 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t05 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t06 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t07 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t08 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t09 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t10 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t11 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t12 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t13 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t14 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm2t15 vsub vj n2 vss sky130_fd_pr__nfet_01v8_lvt w=110 l=0.5 ad=31.9 as=31.9 pd=220.6 ps=220.6
xm3 drain3 vcas drain1 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ wide for low VGS, drain1 0.59 to 0.91 V
xm4 drain3 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power gate, nA only
.ends fvs_subtractor

* ============================================================================
* FVS core
* ============================================================================
* 96 units from vref to vss, 312 kOhm each (20 nA at 0.6 V). Coarse taps
* every 8 units, segment 3 (units 17 to 24) is the fine string, so k = 2 and
* the coarse MUX takes taps i + 4. Node s0 is vss and s96 is vref. Node s23,
* the j = 7 fine tap, is the port vj7, which times the output stage's settle
* timer.

.subckt fvs_core vref vss vdd vcas selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7 selcb0 selcb1 selcb2
+ selcb3 selcb4 selcb5 selcb6 selcb7 self0 self1 self2 self3 self4 self5 self6 self7 selfb0
+ selfb1 selfb2 selfb3 selfb4 selfb5 selfb6 selfb7 vfvs vj7

* string
xr1 s1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4 $ 42.4 um for 312 kOhm, 15 um2
xr2 s2 s1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr3 s3 s2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr4 s4 s3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr5 s5 s4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr6 s6 s5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr7 s7 s6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr8 s8 s7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr9 s9 s8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr10 s10 s9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr11 s11 s10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr12 s12 s11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr13 s13 s12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr14 s14 s13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr15 s15 s14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr16 s16 s15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr17 s17 s16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr18 s18 s17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr19 s19 s18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr20 s20 s19 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr21 s21 s20 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr22 s22 s21 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr23 vj7 s22 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr24 s24 vj7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr25 s25 s24 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr26 s26 s25 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr27 s27 s26 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr28 s28 s27 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr29 s29 s28 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr30 s30 s29 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr31 s31 s30 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr32 s32 s31 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr33 s33 s32 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr34 s34 s33 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr35 s35 s34 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr36 s36 s35 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr37 s37 s36 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr38 s38 s37 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr39 s39 s38 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr40 s40 s39 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr41 s41 s40 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr42 s42 s41 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr43 s43 s42 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr44 s44 s43 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr45 s45 s44 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr46 s46 s45 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr47 s47 s46 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr48 s48 s47 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr49 s49 s48 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr50 s50 s49 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr51 s51 s50 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr52 s52 s51 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr53 s53 s52 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr54 s54 s53 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr55 s55 s54 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr56 s56 s55 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr57 s57 s56 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr58 s58 s57 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr59 s59 s58 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr60 s60 s59 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr61 s61 s60 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr62 s62 s61 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr63 s63 s62 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr64 s64 s63 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr65 s65 s64 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr66 s66 s65 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr67 s67 s66 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr68 s68 s67 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr69 s69 s68 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr70 s70 s69 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr71 s71 s70 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr72 s72 s71 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr73 s73 s72 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr74 s74 s73 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr75 s75 s74 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr76 s76 s75 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr77 s77 s76 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr78 s78 s77 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr79 s79 s78 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr80 s80 s79 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr81 s81 s80 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr82 s82 s81 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr83 s83 s82 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr84 s84 s83 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr85 s85 s84 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr86 s86 s85 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr87 s87 s86 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr88 s88 s87 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr89 s89 s88 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr90 s90 s89 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr91 s91 s90 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr92 s92 s91 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr93 s93 s92 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr94 s94 s93 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr95 s95 s94 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4
xr96 vref s95 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42.4

* coarse MUX
xgc0 s40 vref1 selc0 selcb0 vdd vss fvs_gate
xgc1 s48 vref1 selc1 selcb1 vdd vss fvs_gate
xgc2 s56 vref1 selc2 selcb2 vdd vss fvs_gate
xgc3 s64 vref1 selc3 selcb3 vdd vss fvs_gate
xgc4 s72 vref1 selc4 selcb4 vdd vss fvs_gate
xgc5 s80 vref1 selc5 selcb5 vdd vss fvs_gate
xgc6 s88 vref1 selc6 selcb6 vdd vss fvs_gate
xgc7 vref vref1 selc7 selcb7 vdd vss fvs_gate

* subtractors
xsub0 vref1 s16 vdd vcas selfb0 vsub0 vss fvs_subtractor
xsub1 vref1 s17 vdd vcas selfb1 vsub1 vss fvs_subtractor
xsub2 vref1 s18 vdd vcas selfb2 vsub2 vss fvs_subtractor
xsub3 vref1 s19 vdd vcas selfb3 vsub3 vss fvs_subtractor
xsub4 vref1 s20 vdd vcas selfb4 vsub4 vss fvs_subtractor
xsub5 vref1 s21 vdd vcas selfb5 vsub5 vss fvs_subtractor
xsub6 vref1 s22 vdd vcas selfb6 vsub6 vss fvs_subtractor
xsub7 vref1 vj7 vdd vcas selfb7 vsub7 vss fvs_subtractor

* fine MUX
xgf0 vsub0 vfvs self0 vss fvs_pass
xgf1 vsub1 vfvs self1 vss fvs_pass
xgf2 vsub2 vfvs self2 vss fvs_pass
xgf3 vsub3 vfvs self3 vss fvs_pass
xgf4 vsub4 vfvs self4 vss fvs_pass
xgf5 vsub5 vfvs self5 vss fvs_pass
xgf6 vsub6 vfvs self6 vss fvs_pass
xgf7 vsub7 vfvs self7 vss fvs_pass

.ends fvs_core
