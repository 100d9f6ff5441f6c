max_gap_um = 0.3

# QR sits in the right ring, and there is no Q9
[[cell]]
name = "ring_pair"
[[cell.ring]]
name = "left"
kind = "substrate"
encloses = ["QL", "QR"]
[[cell.ring]]
name = "right"
kind = "substrate"
encloses = ["QR", "Q9"]
