* ----------------------------------------------------------------------------
* comparator_tran.sp    Comparator response to a slow input ramp
* ----------------------------------------------------------------------------

* trip points from comparator_dc, mean of the three corners
.param vinn=0.47 tripup=0.4715 tripdown=0.4684
.param rate=110 lo={tripdown-0.005} hi={tripup+0.005}
.param t1=300u t2={t1+(hi-lo)/rate} t3={t2+300u} t4={t3+(hi-lo)/rate}

vdd   vdd   0 {vdd}
ehalf half  0 vdd 0 0.5
iib   vdd   ibias 10n
rpar  ibias 0 1g
xbias ibias vdd 0 vbn vbp vcas bias

* input ramp at 0.11 mV/us, up then down
vinp  inp   0 pwl(0 {lo} {t1} {lo} {t2} {hi} {t3} {hi} {t4} {lo} {t4+300u} {lo})
vinn  inn   0 {vinn}
etup  tup   0 vol = '{tripup}'
etdn  tdn   0 vol = '{tripdown}'
xcmp  inp inn vdd 0 vbp vbn out comparator

* output stage as load
rref  vref0 vref 10k
vref0 vref0 0 0.6
* settle timer gate at the j = 7 tap level, through the tap's source resistance
vtap7 tap7 0 0.14375
rtap7 tap7 vj7 4meg
xout  out vdd 0 vref vbn vbp vdd ref vj7 vout outstage
cref  ref   0 100f
.save v(out) v(inp) v(half) v(tup) v(tdn)

.control
foreach level 0.47 0.106
  if $level = 0.106
    alterparam vinn = 0.106
    alterparam tripup = 0.1075
    alterparam tripdown = 0.1044
    reset
  end
  tran 1u 1.3m 0 2u
  meas tran tin_up  when v(inp)=v(tup) rise=1
  meas tran tout_up when v(out)=v(half) rise=1
  meas tran tin_dn  when v(inp)=v(tdn) fall=1
  meas tran tout_dn when v(out)=v(half) fall=1
  let rise_us = (tout_up - tin_up)*1e6
  let fall_us = (tout_dn - tin_dn)*1e6
  echo "inn_v = $level"
  echo "rise_us = $&rise_us"
  echo "fall_us = $&fall_us"
end
.endc
.end
