max_gap_um = 0.3

[[cell]]
name = "ring_clean"
[[cell.ring]]
name = "ring"
kind = "substrate"
encloses = ["Q1", "M1"]

[[cell]]
name = "ring_gap"
[[cell.ring]]
name = "ring"
kind = "substrate"
encloses = ["Q1", "M1"]

[[cell]]
name = "ring_nwell"
[[cell.ring]]
name = "ring"
kind = "nwell"
encloses = ["Q1", "M1"]

[[cell]]
name = "ring_composite"
[[cell.ring]]
name = "outer"
kind = "substrate"
encloses = ["left/Q1", "left/M1", "right/Q1", "right/M1"]
[[cell.ring]]
name = "left/ring"
kind = "substrate"
encloses = ["left/Q1", "left/M1"]
[[cell.ring]]
name = "right/ring"
kind = "substrate"
encloses = ["right/Q1", "right/M1"]

[[cell]]
name = "ring_stray"
[[cell.ring]]
name = "ring"
kind = "substrate"
encloses = ["Q1"]

[[cell]]
name = "ring_pair"
[[cell.ring]]
name = "left"
kind = "substrate"
encloses = ["QL"]
[[cell.ring]]
name = "right"
kind = "substrate"
encloses = ["QR"]

[[cell]]
name = "ring_none"

[[cell]]
name = "ring_bare"

[[cell]]
name = "ring_edge"
[[cell.ring]]
name = "ring"
kind = "substrate"
encloses = ["Q1"]
