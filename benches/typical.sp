* typical    VOUT against VBAT at several codes, typical corner

* A setting s packs the code as in the detect bench: I = s[2:0], J = s[5:3],
* RNG = s[6]. VBAT ramps through the ideal threshold and back in one run.

.include $ROOT/benches/fixture.sp
.include $ROOT/blocks/chitre.sp

.param s=111
.param rng={floor(s/64)}
.param icode={s - 8*floor(s/8) + 1}
.param jcode={floor(s/8) - 8*floor(s/64)}
.param ideal={(4.5 + 4.5*rng)*(icode + 2 - jcode/8)/12*0.6}
.param span={0.08 + 0.04*rng}

* supplies and inputs
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vref_source 0 0.6
iibias 0 ibias 10n
ribias ibias 0 1g
vbat vbat_source 0 pwl(0 {ideal-span} 12m {ideal+span} 12.2m {ideal+span} 24.2m {ideal-span})

* code pins
vi0 code_i0 0 {vdd*(s - 2*floor(s/2))}
vi1 code_i1 0 {vdd*(floor(s/2) - 2*floor(s/4))}
vi2 code_i2 0 {vdd*(floor(s/4) - 2*floor(s/8))}
vj0 code_j0 0 {vdd*(floor(s/8) - 2*floor(s/16))}
vj1 code_j1 0 {vdd*(floor(s/16) - 2*floor(s/32))}
vj2 code_j2 0 {vdd*(floor(s/32) - 2*floor(s/64))}
vrng code_rng 0 {vdd*rng}

xbench vdd vbat_source vref_source ibias code_i0 code_i1 code_i2
+ code_j0 code_j1 code_j2 code_rng vout vdd_load fixture

.control
set wr_vecnames
set wr_singlescale
save v(vbat_source) v(vout)
foreach setting 120 91 111 71 56 5 7
  alterparam s = $setting
  reset
  tran 20u 24.2m 0 20u
  let vbat = v(vbat_source)
  let vout = v(vout)
  wrdata ramp_{$setting}.txt vbat vout
end
.endc
.end
