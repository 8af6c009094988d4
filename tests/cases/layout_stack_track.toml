# The sizing of commit e5477f7 in an arrangement whose vertical RZ ends with its stack on the height of a sink
# sub-row's out track, which runs past it to the MiM.
[block]
name = "ota"
ports = ["inp", "inn", "out", "ibias", "vdd", "vss"]
vcm = 0.6
ibias_ua = 5.0

[[device]]
name = "M1"
kind = "nfet_01v8_lvt"
nets = {d = "n2", g = "inn", s = "tail", b = "vss"}
fingers = 10
wf = 3.15
l = 1.25
row = "pair"

[[device]]
name = "M2"
kind = "nfet_01v8_lvt"
nets = {d = "n1", g = "inp", s = "tail", b = "vss"}
fingers = 10
wf = 3.15
l = 1.25
row = "pair"

[[device]]
name = "M3"
kind = "pfet_01v8_lvt"
nets = {d = "n2", g = "n2", s = "vdd", b = "vdd"}
fingers = 2
wf = 2.6
l = 1.45
row = "load"

[[device]]
name = "M4"
kind = "pfet_01v8_lvt"
nets = {d = "n1", g = "n2", s = "vdd", b = "vdd"}
fingers = 2
wf = 2.6
l = 1.45
row = "load"

[[device]]
name = "M5"
kind = "nfet_01v8_lvt"
nets = {d = "tail", g = "ibias", s = "vss", b = "vss"}
fingers = 2
wf = 2.4
l = 2.45
row = "sink"

[[device]]
name = "M6"
kind = "nfet_01v8_lvt"
nets = {d = "ibias", g = "ibias", s = "vss", b = "vss"}
fingers = 4
wf = 2.4
l = 2.45
row = "sink"

[[device]]
name = "M7"
kind = "nfet_01v8_lvt"
nets = {d = "out", g = "ibias", s = "vss", b = "vss"}
fingers = 18
wf = 2.4
l = 2.45
row = "sink"

[[device]]
name = "M8"
kind = "pfet_01v8_lvt"
nets = {d = "out", g = "n1", s = "vdd", b = "vdd"}
fingers = 17
wf = 2.6
l = 0.95
row = "driver"

[[row]]
name = "pair"
kind = "nfet_01v8_lvt"
devices = ["M1", "M2"]
dummies = 2
pattern = "ABBA"
folds = 2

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
w = 6.53
l = 19.94
cells = 2
beside = "nwell"

[[resistor]]
name = "RZ"
kind = "res_high_po_0p35"
r0 = "n1"
r1 = "nz"
body = "vss"
l = 19.0
orientation = "vertical"
