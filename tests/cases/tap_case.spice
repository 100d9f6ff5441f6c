* hand-made schematic of the tapped test loop, one level deep
.subckt tap_case LA LB SUB
x1 LA LB SUB coil_half
.ends
.subckt coil_half P M B
XL1 P C M B inductor3 w=3u s=3u d=24u nr_r=1 lead_l=15u lead_w=3u tap_l=15u tap_w=3u
.ends
