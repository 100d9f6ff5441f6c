* hand-made schematic of the test loop
.subckt loop_case LA LB SUB
XL1 LA LB SUB inductor2 w=3u s=3u d=24u nr_r=1 lead_l=15u lead_w=3u
.ends
