* ----------------------------------------------------------------------------
* outstage_tran.sp    Output stage power-on hold and release
* ----------------------------------------------------------------------------

.param tramp=100u tref=0 ib=10n

* supplies and inputs
vdd   vdd   0 pwl(0 0 {tramp} {vdd})
ehalf half  0 vdd 0 0.5
vmo   vdd   vddo 0
iib   0     ibias {ib}
rpar  ibias 0 1g
bref  vrs   0 v = min(v(vdd), 0.6) * u(time - {tref})
rref  vrs   vref 10k
xbias ibias vdd 0 vbn vbp vcas bias

* block with inv_1 and 50 fF load
* settle timer gate at the j = 7 tap level, through the tap's source resistance
btap7 tap7 0 v = v(vrs) * 23 / 96
rtap7 tap7 vj7 4meg
xout  vddo vddo 0 vref vbn vbp vddo ref vj7 vout outstage
cref  ref   0 100f
xln   ly vout 0 0 sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp   ly vout vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl    vout  0 50f
.save v(vout) v(vdd) v(half) i(vmo)

.control
* fast ramp
tran 2u 12m 0 10u
meas tran trel when v(vout)=v(half) rise=1
let tend = trel - 20u
meas tran vmax max v(vout) from=0 to=$&tend
meas tran iddo avg i(vmo) from=10m to=12m
let vout_max_v = vmax
let release_ms = (trel - 100u)*1000
let idd_na     = iddo*1e9
echo "vout_max_v = $&vout_max_v"
echo "release_ms = $&release_ms"
echo "idd_na = $&idd_na"

* ibias absent
alterparam ib = 0
reset
tran 5u 20m 0 20u
meas tran vmaxn max v(vout) from=0 to=20m
echo "vout_max_v_noibias = $&vmaxn"

* vref 20 ms late
alterparam ib = 10n
alterparam tref = 20m
reset
tran 5u 20m 0 20u
meas tran vmaxl max v(vout) from=0 to=20m
echo "vout_max_v_lateref = $&vmaxl"

* slow ramp
alterparam tref = 0
alterparam tramp = 1
reset
tran 100u 1.2 0 100u
meas tran tslow when v(vout)=v(half) rise=1
meas tran vdd_release_v find v(vdd) at=tslow
meas tran vmaxs max v(vout) from=0 to=0.5
echo "vdd_release_v = $&vdd_release_v"
echo "vout_max_v_slow = $&vmaxs"
.endc
.end
