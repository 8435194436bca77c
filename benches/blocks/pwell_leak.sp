* pwell_leak    VFVS shift from the isolated p-well leakage of M1

* Neither the schematic nor the extracted core holds the p-well diode of M1,
* because the kit's continuous library gives it no current. The deck injects
* the diode's 85 C leakage from the nonfet corner library into vfvs, which is
* one node with the selected vsub at DC (the pass switch carries picoamperes).
* Codes (1,0) and (8,0) select subtractor 0 at the lowest and highest vref1.

.include $ROOT/blocks/bias.sp

* supplies and references
vdd    vdd          0 {vdd}
vref   vref_source  0 0.6
rvref  vref_source  vref 10k
iibias 0            ibias 10n
ribias ibias        0 1g
xbias  ibias vdd 0 vbn vbp vcas bias

* code (1,0) and code (8,0)
vhi sel_on  0 {vdd}
vlo sel_off 0 0
xlow vref 0 vdd vcas
+ sel_on  sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_on  sel_on  sel_on  sel_on  sel_on  sel_on  sel_on
+ sel_on  sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_on  sel_on  sel_on  sel_on  sel_on  sel_on  sel_on
+ vfvs_low vj7_low fvs_core
xhigh vref 0 vdd vcas
+ sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_on
+ sel_on  sel_on  sel_on  sel_on  sel_on  sel_on  sel_on  sel_off
+ sel_on  sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_on  sel_on  sel_on  sel_on  sel_on  sel_on  sel_on
+ vfvs_high vj7_high fvs_core

* leakage into the selected subtractor's source node
ileak_low  0 vfvs_low  dc 0
ileak_high 0 vfvs_high dc 0

.control
save v(vfvs_low) v(vfvs_high)
op
let low0  = v(vfvs_low)
let high0 = v(vfvs_high)
set low0  = "$&low0"
set high0 = "$&high0"
alter ileak_low  dc = 61p
alter ileak_high dc = 61p
op
let shift_low  = (v(vfvs_low)  - $low0)*1e3
let shift_high = (v(vfvs_high) - $high0)*1e3
echo "pwell_shift_10_mv = $&shift_low"
echo "pwell_shift_80_mv = $&shift_high"
.endc
.end
