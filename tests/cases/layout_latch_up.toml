# A drawn sizing (seed 5 of the space) in an arrangement whose third sink sub-row lies farther than latch-up allows
# from its tap ring: three sink sub-rows of 5.95 um fingers, the pair in two, and RZ of 28.5 um standing beside them.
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
wf = 5.25
l = 1.8
row = "pair"

[[device]]
name = "M2"
kind = "nfet_01v8_lvt"
nets = {d = "n1", g = "inp", s = "tail", b = "vss"}
fingers = 8
wf = 5.25
l = 1.8
row = "pair"

[[device]]
name = "M3"
kind = "pfet_01v8_lvt"
nets = {d = "n2", g = "n2", s = "vdd", b = "vdd"}
fingers = 2
wf = 2.35
l = 1.05
row = "load"

[[device]]
name = "M4"
kind = "pfet_01v8_lvt"
nets = {d = "n1", g = "n2", s = "vdd", b = "vdd"}
fingers = 2
wf = 2.35
l = 1.05
row = "load"

[[device]]
name = "M5"
kind = "nfet_01v8_lvt"
nets = {d = "tail", g = "ibias", s = "vss", b = "vss"}
fingers = 3
wf = 5.95
l = 2.9
row = "sink"

[[device]]
name = "M6"
kind = "nfet_01v8_lvt"
nets = {d = "ibias", g = "ibias", s = "vss", b = "vss"}
fingers = 2
wf = 5.95
l = 2.9
row = "sink"

[[device]]
name = "M7"
kind = "nfet_01v8_lvt"
nets = {d = "out", g = "ibias", s = "vss", b = "vss"}
fingers = 16
wf = 5.95
l = 2.9
row = "sink"

[[device]]
name = "M8"
kind = "pfet_01v8_lvt"
nets = {d = "out", g = "n1", s = "vdd", b = "vdd"}
fingers = 10
wf = 4.7
l = 1.1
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
folds = 3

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
w = 15.64
l = 7.12
cells = 2
beside = "nwell"

[[resistor]]
name = "RZ"
kind = "res_high_po_0p35"
r0 = "n1"
r1 = "nz"
body = "vss"
l = 28.5
orientation = "vertical"
