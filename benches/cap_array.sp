* MIM capacitor arrays: C and Q at 60 GHz
* The QVCO's first-cut capacitors, each driven at its top plate with its bottom plate grounded:
* Xc2 is C2 (7 um x 7 um) and Xcouple the varactor coupling capacitor (14 um x 14 um).
* The top plates sit at vdd. The kit's cap_cmim has no voltage coefficient, so the bias only
* ties the bench to the corner's supply.

Xc2 pc2 0 cmim_w7_l7_r1_c1_d0
Xcouple pcouple 0 cmim_w14_l14_r1_c1_d0
Vc2 pc2 0 dc {vdd} ac 1
Vcouple pcouple 0 dc {vdd} ac 1

.control
set wr_singlescale
ac lin 1 60e9 60e9
let c2 = -i(vc2)
let couple = -i(vcouple)
wrdata cap_array.dat c2 couple
quit
.endc
.end
