[block]
name = "ota"
ports = ["inp", "inn", "out", "ibias", "vdd", "vss"]
vcm = 0.6
ibias_ua = 5.0

# INPUT PAIR
[[device]]
name = "M1"
kind = "nfet_01v8_lvt"
nets = {d = "n2", g = "inn", s = "tail", b = "vss"}
fingers = 6
wf = 4.0
l = 1.0
row = "pair"

[[device]]
name = "M2"
kind = "nfet_01v8_lvt"
nets = {d = "n1", g = "inp", s = "tail", b = "vss"}
fingers = 6
wf = 4.0
l = 1.0
row = "pair"

# MIRROR LOAD
[[device]]
name = "M3"
kind = "pfet_01v8_lvt"
nets = {d = "n2", g = "n2", s = "vdd", b = "vdd"}
fingers = 4
wf = 3.0
l = 1.5
row = "load"

[[device]]
name = "M4"
kind = "pfet_01v8_lvt"
nets = {d = "n1", g = "n2", s = "vdd", b = "vdd"}
fingers = 4
wf = 3.0
l = 1.5
row = "load"

# SINKS
[[device]]
name = "M5"
kind = "nfet_01v8_lvt"
nets = {d = "tail", g = "ibias", s = "vss", b = "vss"}
fingers = 4
wf = 6.0
l = 2.0
row = "sink"

[[device]]
name = "M6"
kind = "nfet_01v8_lvt"
nets = {d = "ibias", g = "ibias", s = "vss", b = "vss"}
fingers = 4
wf = 6.0
l = 2.0
row = "sink"

[[device]]
name = "M7"
kind = "nfet_01v8_lvt"
nets = {d = "out", g = "ibias", s = "vss", b = "vss"}
fingers = 12
wf = 6.0
l = 2.0
row = "sink"

# SECOND STAGE
[[device]]
name = "M8"
kind = "pfet_01v8_lvt"
nets = {d = "out", g = "n1", s = "vdd", b = "vdd"}
fingers = 24
wf = 2.0
l = 1.5
row = "driver"

# ROWS
[[row]]
name = "pair"
devices = ["M1", "M2"]
pattern = "ABBA"
dummies = 1

[[row]]
name = "load"
devices = ["M3", "M4"]
dummies = 1

[[row]]
name = "sink"
devices = ["M5", "M6", "M7"]
dummies = 1

[[row]]
name = "driver"
devices = ["M8"]
dummies = 1

# COMPENSATION
[[capacitor]]
name = "CM"
kind = "cap_mim_m3_1"
top = "nz"
bottom = "out"
w = 12.7
l = 12.7

[[resistor]]
name = "RZ"
kind = "res_high_po_0p35"
r0 = "n1"
r1 = "nz"
body = "vss"
l = 16.5
