* divider_lag    Tap delay behind VBAT x ratio, drawn divider alone

* VBAT rises from 0 to 5.0 V at 1 V/ms through 10 kOhm into two dividers,
* one set to each range. Each tap drives a comparator input whose other
* input is held at the tap's crossing level. The ratio comes from an
* operating point of the same circuit at the VBAT of the crossing, so the
* static ratio error is not counted as lag.

.include $ROOT/blocks/bias.sp
.include $ROOT/blocks/comparator.sp

* supplies and bias
vdd vdd 0 {vdd}
iibias 0 ibias 10n
ribias ibias 0 1g
xbias ibias vdd 0 vbn vbp vcas bias

* high range, tap crossing at 0.46875 V (VBAT 4.21875 V)
vbat_high source_high 0 dc 4.21875 pwl(0 0 5m 5.0)
rbat_high source_high vbat_high 10k
xhigh vbat_high 0 vdd 0 tap_high divider
vlevel_high level_high 0 0.46875
xcomp_high tap_high level_high vdd 0 vbp vbn out_high comparator

* low range, tap crossing at 0.4 V (VBAT 1.8 V)
vbat_low source_low 0 dc 1.8 pwl(0 0 5m 5.0)
rbat_low source_low vbat_low 10k
xlow vbat_low 0 0 vdd tap_low divider
vlevel_low level_low 0 0.4
xcomp_low tap_low level_low vdd 0 vbp vbn out_low comparator

.control
set wr_vecnames
set wr_singlescale
save v(vbat_high) v(tap_high) v(level_high) v(vbat_low) v(tap_low) v(level_low)

* ratio at the crossings
op
wrdata lag_dc.txt v(vbat_high) v(tap_high) v(level_high) v(vbat_low) v(tap_low) v(level_low)

* ramp
* The 0.5 us step limit gave 19.132 us at tt and 27 C on the extracted
* divider, and 0.25 us gave 19.102 us.
tran 0.1u 5m 0 0.5u
wrdata lag_tran.txt v(vbat_high) v(tap_high) v(vbat_low) v(tap_low)
.endc

.end
