* Series RC stand-ins for the two MIM cells, for the hand-calculation check of the bench.
.param vdd = 2.0
.subckt cmim_w7_l7_r1_c1_d0 plus minus
R1 plus x 2
C1 x minus 100f
.ends
.subckt cmim_w14_l14_r1_c1_d0 plus minus
R1 plus x 1
C1 x minus 400f
.ends
