* segment_cap    Capacitance of one divider segment

* The far end and the body are grounded, so the imaginary current at 1 kHz
* is the capacitance that the model lumps at the near end.

va near 0 dc 0 ac 1
xr near 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=407.5

.control
ac lin 1 1k 1k
let cap = -imag(i(va))/(2*pi*1e3)*1e15
echo "cap_end_ff = $&cap"
.endc

.end
