# Two devices in a common-centroid row with one dummy at each end, for the row drawer's tests.
[block]
name = "row"
ports = ["a", "b", "x", "y", "t", "vss"]
vcm = 0.6
ibias_ua = 5.0

[[device]]
name = "MA"
kind = "nfet_01v8_lvt"
nets = {d = "x", g = "a", s = "t", b = "vss"}
fingers = 2
wf = 1.5
l = 0.5
row = "row"

[[device]]
name = "MB"
kind = "nfet_01v8_lvt"
nets = {d = "y", g = "b", s = "t", b = "vss"}
fingers = 2
wf = 1.5
l = 0.5
row = "row"

[[row]]
name = "row"
kind = "nfet_01v8_lvt"
devices = ["MA", "MB"]
dummies = 1
pattern = "ABBA"
