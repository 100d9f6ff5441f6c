* parallel RLC with a known resonance and Q, run through the tank bench's sweep and post script
R1 p n 250
L1 p n 100p
C1 p n 70f
Rdc n 0 1
Idrive n p dc 0 ac 1

.control
set wr_singlescale
ac lin 801 30e9 110e9
let z = v(p) - v(n)
wrdata tank.dat z
quit
.endc
.end
