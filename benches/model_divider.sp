* model_divider    Divider tap against VBAT on both ranges

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vbat vbat 0 0
vhigh vbat vbat_high 0
vlow vbat vbat_low 0
xhigh vbat_high 0 vdd 0 vtap_high divider
xlow vbat_low 0 0 vdd vtap_low divider

.control
set wr_vecnames
set wr_singlescale
save v(vbat) v(vtap_high) v(vtap_low) i(vhigh) i(vlow)
dc vbat @FIRST@ @LAST@ @STEP@
let vbat = v(vbat)
let tap_high = v(vtap_high)
let tap_low = v(vtap_low)
let ibat_high = i(vhigh)
let ibat_low = i(vlow)
wrdata divider.txt vbat tap_high tap_low ibat_high ibat_low
.endc
.end
