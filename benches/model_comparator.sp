* model_comparator    Comparator trip points on a slow ramp at each input level

.include @HEADER@
.include @NETLIST@

* The ramp runs at the rate of the detector's threshold ramp at the input.
.param vinn=0.3 span=@SPAN@ rate=@RATE@
.param t1=200u t2={t1+2*span/rate} t3={t2+200u} t4={t3+2*span/rate}

vdd vdd 0 {vdd}
iib vdd ibias 10n
rpar ibias 0 1g
xbias ibias vdd 0 vbn vbp vcas bias

vinp inp 0 pwl(0 {vinn-span} {t1} {vinn-span} {t2} {vinn+span} {t3} {vinn+span} {t4} {vinn-span})
vinn inn 0 {vinn}
xcmp inp inn vdd 0 vbp vbn out comparator

* output stage as load
rref vref0 vref 10k
vref0 vref0 0 0.6
* settle timer gate at the j = 7 tap level, through the tap's source resistance
vtap7 tap7 0 0.14375
rtap7 tap7 vj7 4meg
xout out vdd 0 vref vbn vbp vdd ref vj7 vout outstage
cref ref 0 100f

.control
set wr_vecnames
set wr_singlescale
save v(inp) v(out)
@LEVELS@
.endc
.end
