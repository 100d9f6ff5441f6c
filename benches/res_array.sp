* rppd arrays: resistance and mismatch of two equal arrays
* Xleft and Xright are the lower leg of the QVCO's VB divider, each with 0.52 vdd across it as in
* the divider. Vleft and Vright carry the currents.

Xleft pleft 0 0 rppd_w1_l30_s13_d1
Xright pright 0 0 rppd_w1_l30_s13_d1
Vleft pleft 0 dc {0.52*vdd}
Vright pright 0 dc {0.52*vdd}

.control
set wr_singlescale
op
let vb = v(pleft)
let left = -i(vleft)
let right = -i(vright)
setscale vb
wrdata res_array.dat left right
quit
.endc
.end
