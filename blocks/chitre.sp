* ----------------------------------------------------------------------------
* chitre.sp    Chitre battery-voltage detector, top level
* ----------------------------------------------------------------------------

.subckt chitre vdd vss vbat vref ibias i0 i1 i2 j0 j1 j2 rng vout

* code decoder
xdecoder i0 i1 i2 j0 j1 j2 rng
+ selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7
+ selcb0 selcb1 selcb2 selcb3 selcb4 selcb5 selcb6 selcb7
+ self0 self1 self2 self3 self4 self5 self6 self7
+ selfb0 selfb1 selfb2 selfb3 selfb4 selfb5 selfb6 selfb7
+ rngh rngl vdd vss decoder

* signal path
xdivider vbat vss rngh rngl vtap divider
xcore vref vss vdd vcas
+ selc0 selc1 selc2 selc3 selc4 selc5 selc6 selc7
+ selcb0 selcb1 selcb2 selcb3 selcb4 selcb5 selcb6 selcb7
+ self0 self1 self2 self3 self4 self5 self6 self7
+ selfb0 selfb1 selfb2 selfb3 selfb4 selfb5 selfb6 selfb7
+ vfvs vj7 fvs_core
cw_vfvs vfvs vss 60f $ estimated wire from the core to the comparator
cw_vtap vtap vss 30f $ estimated route from the divider to the comparator
xcomparator vtap vfvs vdd vss vbp vbn decision comparator
cw_vj7 vj7 vss 30f $ estimated route from the core to the output stage
xoutstage decision vdd vss vref vbn vbp nchg vfvs vj7 vout outstage
xchgdet i0 i1 i2 j0 j1 j2 vdd vss vbn vbp nchg chgdet

* bias
xbias ibias vdd vss vbn vbp vcas bias

.ends chitre
