* exact_floor    Code decode of the step sweep with exact-integer floor() arguments

* code decode
bn n 0 v = floor(v(x) + 0.5)
bcoarse coarse 0 v = floor((v(n) - 1)/8)
bfine fine 0 v = 7 - (v(n) - 1 - 8*v(coarse))
bi0 code_i0 0 v = {vdd}*(floor(v(coarse)/1) - 2*floor(v(coarse)/2))
bi1 code_i1 0 v = {vdd}*(floor(v(coarse)/2) - 2*floor(v(coarse)/4))
bi2 code_i2 0 v = {vdd}*floor(v(coarse)/4)
bj0 code_j0 0 v = {vdd}*(floor(v(fine)/1) - 2*floor(v(fine)/2))
bj1 code_j1 0 v = {vdd}*(floor(v(fine)/2) - 2*floor(v(fine)/4))
bj2 code_j2 0 v = {vdd}*floor(v(fine)/4)
vrng code_rng 0 {vdd}
