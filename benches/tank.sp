* tank test cell: resonance and Q
* The centre tap is grounded and a differential AC current of 1 A drives P against N, so the
* voltage across them is the tank's impedance. Both sides of the varactor sit at 0 V.

Xtank p n c 0 tank_ind3_d50_w5_s2p1_n1_l20_lw5_t10_tw5_varactor_w2_l013_f10_d1_r10_cmim_w7_l7_r1_c1_d0
Vtap c 0 dc 0
Idrive n p dc 0 ac 1

.control
set wr_singlescale
ac lin 801 30e9 110e9
let z = v(p) - v(n)
wrdata tank.dat z
quit
.endc
.end
