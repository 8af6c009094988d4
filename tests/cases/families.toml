# Members of each axis run from the strictest to the loosest. The locked specification comes last, except on gbw,
# where gbw2p5 is looser than it.

[[axis]]
name = "load"
row = "cload"
unit = "pF"
members = [
    {name = "load4pf", config = "tests/cases/ota_load4pf.toml", limit = 4},
    {name = "load3pf", config = "tests/cases/ota_load3pf.toml", limit = 3},
    {name = "locked", config = "signoff/ota.toml", limit = 2},
]

[[axis]]
name = "gbw"
row = "gbw"
unit = "MHz"
members = [
    {name = "gbw10", config = "tests/cases/ota_gbw10.toml", limit = 10},
    {name = "gbw7p5", config = "tests/cases/ota_gbw7p5.toml", limit = 7.5},
    {name = "locked", config = "signoff/ota.toml", limit = 5},
    {name = "gbw2p5", config = "tests/cases/ota_gbw2p5.toml", limit = 2.5},
]

[[axis]]
name = "supply_current"
row = "supply_current"
unit = "uA"
members = [
    {name = "idd30", config = "tests/cases/ota_idd30.toml", limit = 30},
    {name = "idd40", config = "tests/cases/ota_idd40.toml", limit = 40},
    {name = "locked", config = "signoff/ota.toml", limit = 80},
]

[[axis]]
name = "dc_gain"
row = "dc_gain"
unit = "dB"
members = [
    {name = "gain64", config = "tests/cases/ota_gain64.toml", limit = 64},
    {name = "locked", config = "signoff/ota.toml", limit = 60},
]

[[axis]]
name = "output_swing"
row = "output_swing"
unit = "V"
members = [
    {name = "swing0p7", config = "tests/cases/ota_swing0p7.toml", limit = 0.7},
    {name = "locked", config = "signoff/ota.toml", limit = 0.6},
]
