* no_decode    A deck without a decode

vx x 0 1
r1 x 0 1k
.end
