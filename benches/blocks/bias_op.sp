* ----------------------------------------------------------------------------
* bias_op.sp    Bias operating point and supply current
* ----------------------------------------------------------------------------

vdd   vdd   0 {vdd}
iib   vdd   ibias 10n
rpar  ibias 0 1g
xbias ibias vdd 0 vbn vbp vcas bias

.control
op
let idd_na = -i(vdd)*1e9 - 10
print v(vbn) v(vbp) v(vcas)
echo "vbn = $&v(vbn)"
echo "vbp = $&v(vbp)"
echo "vcas = $&v(vcas)"
echo "idd_na = $&idd_na"
.endc
.end
