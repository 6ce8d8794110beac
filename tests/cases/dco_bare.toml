kind = "analog"
kit = "sky130"
name = "dco_bare"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[cell]]
name = "dco_bare"
layout = "build/gds/dco_bare.gds"
schematic = "tests/cases/dco_bare.spice"

[spice]
options = "method=trap"

[[bench]]
name = "bare"
deck = "tests/cases/dco_bare_ring.sp"
