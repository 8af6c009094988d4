[block]
name = "ota"
ports = ["inp"
vcm = 0.6
