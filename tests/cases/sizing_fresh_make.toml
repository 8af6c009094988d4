# Written by `linsize size designs/ota/sizing.toml --trials 32 --seed 1 --steps 60 --generations 8 --population 16` at commit 36092fd, clean tree, 2026-12-26: study ota in build/size/study.db, 32 trials, started from the engine's first guess alone.
# Model area 1843.2 um2; binding rows alone 1843.2 um2. Run it again, do not edit.
[block]
name = "ota"
ports = ["inp", "inn", "out", "ibias", "vdd", "vss"]
vcm = 0.6
ibias_ua = 5.0

[[device]]
name = "M1"
kind = "nfet_01v8_lvt"
nets = {d = "n2", g = "inn", s = "tail", b = "vss"}
fingers = 12
wf = 4.15
l = 1.0
row = "pair"

[[device]]
name = "M2"
kind = "nfet_01v8_lvt"
nets = {d = "n1", g = "inp", s = "tail", b = "vss"}
fingers = 12
wf = 4.15
l = 1.0
row = "pair"

[[device]]
name = "M3"
kind = "pfet_01v8_lvt"
nets = {d = "n2", g = "n2", s = "vdd", b = "vdd"}
fingers = 1
wf = 3.8
l = 1.2
row = "load"

[[device]]
name = "M4"
kind = "pfet_01v8_lvt"
nets = {d = "n1", g = "n2", s = "vdd", b = "vdd"}
fingers = 1
wf = 3.8
l = 1.2
row = "load"

[[device]]
name = "M5"
kind = "nfet_01v8_lvt"
nets = {d = "tail", g = "ibias", s = "vss", b = "vss"}
fingers = 2
wf = 1.75
l = 2.6
row = "sink"

[[device]]
name = "M6"
kind = "nfet_01v8_lvt"
nets = {d = "ibias", g = "ibias", s = "vss", b = "vss"}
fingers = 4
wf = 1.75
l = 2.6
row = "sink"

[[device]]
name = "M7"
kind = "nfet_01v8_lvt"
nets = {d = "out", g = "ibias", s = "vss", b = "vss"}
fingers = 18
wf = 1.75
l = 2.6
row = "sink"

[[device]]
name = "M8"
kind = "pfet_01v8_lvt"
nets = {d = "out", g = "n1", s = "vdd", b = "vdd"}
fingers = 12
wf = 6.2
l = 1.0
row = "driver"

[[row]]
name = "pair"
kind = "nfet_01v8_lvt"
devices = ["M1", "M2"]
dummies = 2
pattern = "ABBA"

[[row]]
name = "load"
kind = "pfet_01v8_lvt"
devices = ["M3", "M4"]
dummies = 1
pattern = ""

[[row]]
name = "sink"
kind = "nfet_01v8_lvt"
devices = ["M5", "M6", "M7"]
dummies = 1
pattern = "CABC"

[[row]]
name = "driver"
kind = "pfet_01v8_lvt"
devices = ["M8"]
dummies = 1
pattern = ""

[[capacitor]]
name = "CM"
kind = "cap_mim_m3_1"
top = "nz"
bottom = "out"
w = 16.0
l = 18.0

[[resistor]]
name = "RZ"
kind = "res_high_po_0p35"
r0 = "n1"
r1 = "nz"
body = "vss"
l = 16.0
