[block]
name = "ota"
ports = ["inp", "inn"
[[device]]
name = M1
