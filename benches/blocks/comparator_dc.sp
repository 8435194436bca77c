* ----------------------------------------------------------------------------
* comparator_dc.sp    Comparator trip points, hysteresis and current
* ----------------------------------------------------------------------------

vdd   vdd   0 {vdd}
ehalf half  0 vdd 0 0.5
.param vinn=0.47
vddc  vddc  0 {vdd}
iib   vdd   ibias 10n
rpar  ibias 0 1g
xbias ibias vdd 0 vbn vbp vcas bias

* quasi-static sweep
* The loop is bistable inside the hysteresis band and ngspice's dc sweep does not keep the
* state from one point to the next, so each sweep is a ramp of 0.2 mV/ms, 500 times slower
* than the response bench.
vinp  inp   0 dc 0.49 pwl(0 {vinn-0.006} 60m {vinn+0.006} 120m {vinn-0.006})
vinn  inn   0 {vinn}
xcmp  inp inn vddc 0 vbp vbn out comparator
.save v(out) v(inp) v(half) i(vddc)

.control
foreach level 0.47 0.106
  alterparam vinn = $level
  reset
  tran 20u 120m 0 20u
  meas tran idd avg i(vddc) from=1m to=10m
  meas tran tup  when v(out)=v(half) rise=1
  meas tran tdown when v(out)=v(half) fall=1
  meas tran up   find v(inp) at=tup
  meas tran down find v(inp) at=tdown
  let trip_up_mv   = up*1000
  let trip_down_mv = down*1000
  let hyst_mv      = trip_up_mv - trip_down_mv
  let offset_mv    = (trip_up_mv + trip_down_mv)/2 - $level*1000
  let idd_na       = -idd*1e9
  echo "inn_v = $level"
  echo "trip_up_mv = $&trip_up_mv"
  echo "trip_down_mv = $&trip_down_mv"
  echo "offset_mv = $&offset_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "idd_na = $&idd_na"
end

* low supply, inn at 0.5 V
alterparam vdd = 1.35
alterparam vinn = 0.5
reset
alter vinp dc = 0.49
op
let out_low_1v35_v = v(out)
echo "out_low_1v35_v = $&out_low_1v35_v"
alter vinp dc = 0.51
op
let out_high_1v35_v = v(out)
echo "out_high_1v35_v = $&out_high_1v35_v"
.endc
.end
