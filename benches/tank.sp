* tank test cell: resonance and Q
* Three copies of the tank, each driven with 1 A of AC current. Xtank has its centre tap grounded,
* as the QVCO holds it at VCC, and is driven from P to N. Xopen leaves the tap open and is the
* plain differential tank that 1/(2 pi sqrt(L C)) describes. Xcm has the tap grounded and is
* driven on P and N together, for the common-mode resonance that the tap-grounded tank couples
* to. Every node sits at 0 V, so the varactor's gate-to-channel voltage is 0 V.

Xtank p n c 0 tank_ind3_d50_w5_s2p1_n1_l20_lw5_t10_tw5_varactor_w2_l013_f10_d1_r10_cmim_w7_l7_r1_c1_d0
Vtap c 0 dc 0
Idrive n p dc 0 ac 1

Xopen po no co 0 tank_ind3_d50_w5_s2p1_n1_l20_lw5_t10_tw5_varactor_w2_l013_f10_d1_r10_cmim_w7_l7_r1_c1_d0
Rtap co 0 1e9
Iopen no po dc 0 ac 1

Xcm pc nc cc 0 tank_ind3_d50_w5_s2p1_n1_l20_lw5_t10_tw5_varactor_w2_l013_f10_d1_r10_cmim_w7_l7_r1_c1_d0
Vtapcm cc 0 dc 0
Icmp 0 pc dc 0 ac 0.5
Icmn 0 nc dc 0 ac 0.5

.control
set wr_singlescale
ac lin 801 30e9 110e9
let z = v(p) - v(n)
let zopen = v(po) - v(no)
let zcm = (v(pc) + v(nc)) / 2
wrdata tank.dat z zopen zcm
quit
.endc
.end
