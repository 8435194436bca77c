* vref_current    Current into the VREF pin of the FVS core

* The core's string is the only DC load on VREF, apart from gates. The
* deep n-well under the subtractors is tied to VREF too, but extraction
* gives no diode, so its leakage is taken apart from the kit's diode model
* (make vref-current). Codes (1,0) and (8,0) power subtractor 0 at the
* lowest and highest coarse tap.

.include $ROOT/blocks/bias.sp

* supplies and references
vdd    vdd    0 {vdd}
vref   vref   0 0.6
iibias 0      ibias 10n
ribias ibias  0 1g
xbias  ibias vdd 0 vbn vbp vcas bias

* code (1,0) and code (8,0)
vhi sel_on  0 {vdd}
vlo sel_off 0 0
xlow vref_low 0 vdd vcas
+ sel_on  sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_on  sel_on  sel_on  sel_on  sel_on  sel_on  sel_on
+ sel_on  sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_on  sel_on  sel_on  sel_on  sel_on  sel_on  sel_on
+ vfvs_low vj7_low fvs_core
vlowref vref vref_low 0
xhigh vref_high 0 vdd vcas
+ sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_on
+ sel_on  sel_on  sel_on  sel_on  sel_on  sel_on  sel_on  sel_off
+ sel_on  sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_on  sel_on  sel_on  sel_on  sel_on  sel_on  sel_on
+ vfvs_high vj7_high fvs_core
vhighref vref vref_high 0

.control
op
let low  = i(vlowref)*1e9
let high = i(vhighref)*1e9
echo "ivref_10_na = $&low"
echo "ivref_80_na = $&high"
.endc
.end
