[block]
name = "ota"
ports = ["inp", "inn", "out", "ibias", "vdd", "vss"]
vcm = 0.6
ibias_ua = 5.0
cload_pf = 2.0

[[device]]
name = "M1"
kind = "nfet_01v8_lvt"
nets = {d = "n2", g = "inn", s = "tail", b = "vss"}
fingers = 2
wf = 1.0
l = 0.35
row = "pair"

[[row]]
name = "pair"
devices = ["M1"]
dummies = 1
