* Series RC stand-ins for the two varactor cells, for the hand-calculation check of the bench.
.param vdd = 2.0
.subckt varactor_w2_l013_f64_d1_r16 g t sub
R1 g x 100
C1 x t 10f
.ends
.subckt varactor_w2_l013_f1_d1_r16 g t sub
R1 g x 50
C1 x t 2f
.ends
