# The sign-off configuration of the OTA with the test specification at 4 pF, for the tests that follow the load.
include = "tests/cases/ota_4pf.limits.toml"

[[cell]]
name = "ota"
layout = "build/ota/ota.gds"
schematic = "designs/ota/ota.spice"
lef = ["designs/ota/ota.lef"]
ports = "inp inn out ibias vdd vss"
parasitics = "rc"

# PASSIVE CROSSINGS
[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.2
temp = 27
res = "low"
cap = "low"
params = {cload = 4e-12}

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.2
temp = 27
res = "high"
cap = "high"
params = {cload = 4e-12}

# BENCHES
[[bench]]
name = "op"
deck = "benches/ota/op.sp"

[[bench]]
name = "ac"
deck = "benches/ota/ac.sp"

[[bench]]
name = "loop"
deck = "benches/ota/loop.sp"
