* ----------------------------------------------------------------------------
* comp_delay.sp    Comparator step response, bias and output stage around it
* ----------------------------------------------------------------------------

.include $ROOT/blocks/bias.sp
.include $ROOT/blocks/outstage.sp

.param vinn = 0.3

* supplies and bias
vdd   vdd   0 {vdd}
ehalf half  0 vdd 0 0.5
iib   0     ibias 10n
rpar  ibias 0 1g
xbias ibias vdd 0 vbn vbp vcas bias

* inputs
vinn  inn   0 {vinn}
vdrive drive 0 pwl(0 {vinn-0.006} 120m {vinn+0.006} 240m {vinn-0.006})
rinp  drive inp 1meg

* comparator under test
xdut  inp inn vdd 0 vbp vbn out comparator

* output stage as load, hold released
* The reference clamp sits on inn as in the detector, and nchg stays high,
* so no code change starts a blank.
vref0 vref0 0 0.6
rref  vref0 vref 10k
* settle timer gate at the j = 7 tap level, through the tap's source resistance
vtap7 tap7 0 0.14375
rtap7 tap7 vj7 4meg
xout  out vdd 0 vref vbn vbp vdd inn vj7 vout outstage
cvout vout 0 50f

.save v(drive) v(out) v(half) v(inn)

.control
set wr_vecnames
set wr_singlescale

* trip points
* A ramp of 0.1 mV/ms, up and down, because the loop is bistable inside the
* hysteresis band and a dc sweep does not keep its state. Halving a ramp of
* 0.25 mV/ms moved the trips by 20 uV and the delay by 0.3 us at tt (design
* runs, extracted comparator).
tran 20u 240m 0 20u
meas tran t_rise when v(out)=v(half) rise=1
meas tran t_fall when v(out)=v(half) fall=1
meas tran trip_rise find v(drive) at=t_rise
meas tran trip_fall find v(drive) at=t_fall
let before = v(inn)[0] - 0.005
let high = trip_rise + 0.002
let low = trip_fall - 0.002

* steps 2 mV past each trip
* Against this 0.5 us step limit, a 1 us limit moved the delays by under
* 0.05 us and a 0.2 us limit by under 0.2 us at tt (design runs, extracted
* comparator).
alter @vdrive[pwl] = [ 0 $&before 200u $&before 200.01u $&high 1.2m $&high 1.20001m $&low 2.2m $&low ]

let drive = v(drive)
let out = v(out)
wrdata ramp.txt drive out

tran 0.25u 2.2m 0 0.5u
let drive = v(drive)
let out = v(out)
wrdata step.txt drive out
.endc
.end
