# The sizing committed at commit 29eba07 (make size at 19290e1, arranged at d7dc75e), kept as a fixed case whose
# arrangement and values the tests name. Not the committed sizing.
[block]
name = "ota"
ports = ["inp", "inn", "out", "ibias", "vdd", "vss"]
vcm = 0.6
ibias_ua = 5.0

[[device]]
name = "M1"
kind = "nfet_01v8_lvt"
nets = {d = "n2", g = "inn", s = "tail", b = "vss"}
fingers = 8
wf = 4.4
l = 0.65
row = "pair"

[[device]]
name = "M2"
kind = "nfet_01v8_lvt"
nets = {d = "n1", g = "inp", s = "tail", b = "vss"}
fingers = 8
wf = 4.4
l = 0.65
row = "pair"

[[device]]
name = "M3"
kind = "pfet_01v8_lvt"
nets = {d = "n2", g = "n2", s = "vdd", b = "vdd"}
fingers = 1
wf = 4.0
l = 1.35
row = "load"

[[device]]
name = "M4"
kind = "pfet_01v8_lvt"
nets = {d = "n1", g = "n2", s = "vdd", b = "vdd"}
fingers = 1
wf = 4.0
l = 1.35
row = "load"

[[device]]
name = "M5"
kind = "nfet_01v8_lvt"
nets = {d = "tail", g = "ibias", s = "vss", b = "vss"}
fingers = 2
wf = 2.2
l = 2.25
row = "sink"

[[device]]
name = "M6"
kind = "nfet_01v8_lvt"
nets = {d = "ibias", g = "ibias", s = "vss", b = "vss"}
fingers = 4
wf = 2.2
l = 2.25
row = "sink"

[[device]]
name = "M7"
kind = "nfet_01v8_lvt"
nets = {d = "out", g = "ibias", s = "vss", b = "vss"}
fingers = 14
wf = 2.2
l = 2.25
row = "sink"

[[device]]
name = "M8"
kind = "pfet_01v8_lvt"
nets = {d = "out", g = "n1", s = "vdd", b = "vdd"}
fingers = 15
wf = 2.95
l = 1.05
row = "driver"

[[row]]
name = "pair"
kind = "nfet_01v8_lvt"
devices = ["M1", "M2"]
dummies = 2
pattern = "ABBA"
folds = 1

[[row]]
name = "load"
kind = "pfet_01v8_lvt"
devices = ["M3", "M4"]
dummies = 1
pattern = ""
folds = 1

[[row]]
name = "sink"
kind = "nfet_01v8_lvt"
devices = ["M5", "M6", "M7"]
dummies = 1
pattern = "CABC"
folds = 4

[[row]]
name = "driver"
kind = "pfet_01v8_lvt"
devices = ["M8"]
dummies = 1
pattern = ""
folds = 2

[[capacitor]]
name = "CM"
kind = "cap_mim_m3_1"
top = "nz"
bottom = "out"
w = 8.07
l = 18.26
cells = 2
beside = "pair"

[[resistor]]
name = "RZ"
kind = "res_high_po_0p35"
r0 = "n1"
r1 = "nz"
body = "vss"
l = 16.0
orientation = "vertical"
