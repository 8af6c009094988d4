# The project's own test specification at 4 pF: signoff/ota.limits.toml with every corner's cload at 4e-12. Not the locked one.
# Two-stage Miller OTA, SKY130 LVT devices at 1.2 V, specification table

kind = "analog"
kit = "sky130"

# CORNERS
# Every binding row also runs at -40, 27 and 85 C with 1.08, 1.2 and 1.32 V (its "at").
# Stretch and measured rows run at each corner as written.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {cload = 4e-12}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27
params = {cload = 4e-12}

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = 27
params = {cload = 4e-12}

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27
params = {cload = 4e-12}

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27
params = {cload = 4e-12}

# The MiM and the poly resistor move with the transistors here: slow with high passives, fast with low.
[[corner]]
name = "ss_rc_high"
process = "ss"
vdd = 1.2
temp = 27
res = "high"
cap = "high"
params = {cload = 4e-12}

[[corner]]
name = "ff_rc_low"
process = "ff"
vdd = 1.2
temp = 27
res = "low"
cap = "low"
params = {cload = 4e-12}

# BINDING ROWS
[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "open-loop gain at 1 Hz, bias held by the RC feedback loop, cload at the output"
at = {temp = [-40, 27, 85], vdd = [1.08, 1.2, 1.32]}

[[spec]]
name = "gbw"
figure = "ac.gbw_mhz"
min = 5
unit = "MHz"
about = "open-loop unity-gain frequency with cload at the output"
at = {temp = [-40, 27, 85], vdd = [1.08, 1.2, 1.32]}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "phase margin of the loop gain of the unity-gain follower, measured by a probe in the loop, cload at the output"
at = {temp = [-40, 27, 85], vdd = [1.08, 1.2, 1.32]}

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 80
unit = "uA"
about = "current drawn from vdd by the block and its bias reference, follower at rest"
at = {temp = [-40, 27, 85], vdd = [1.08, 1.2, 1.32]}

[[spec]]
name = "output_swing"
figure = "swing.swing_vpp"
min = 0.6
unit = "V"
about = "peak-to-peak output range of an inverting gain of -1 driven by a slow triangle, over which the slope stays within 5% of its midscale value"
at = {temp = [-40, 27, 85], vdd = [1.08, 1.2, 1.32]}

[[spec]]
name = "area"
figure = "ota.area_um2"
max = 5000
unit = "um2"
about = "bounding box of the layout"

# STRETCH ROWS
[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 3
unit = "mV"
about = "standard deviation of the input offset over 30 fixed-seed mismatch samples"
samples = 30
statistic = "sigma"
stretch = true

[[spec]]
name = "noise"
figure = "noise.noise_nv"
max = 50
unit = "nV/rtHz"
about = "input-referred noise density at 100 kHz"
stretch = true

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 50
unit = "dB"
about = "power-supply rejection from vdd at 10 kHz"
stretch = true

[[spec]]
name = "slew"
figure = "slew.slew_vus"
min = 3
unit = "V/us"
about = "unity-gain follower, rising and falling output edges, cload at the output"
stretch = true

# MEASURED ROWS
[[spec]]
name = "offset_systematic"
figure = "offset.offset_mv"
unit = "mV"
about = "input offset of the follower with no mismatch"
stretch = true

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
unit = "dB"
about = "common-mode rejection at 1 kHz"
stretch = true

[[spec]]
name = "output_impedance"
figure = "zout.zout_kohm"
unit = "kOhm"
about = "open-loop output impedance at 1 kHz, bias held by the RC feedback loop"
stretch = true

[[spec]]
name = "step_gbw"
figure = "step.gbw_mhz"
unit = "MHz"
about = "unity-gain frequency estimated from the settling of a 10 mV step in the unity-gain follower, to set beside gbw"
stretch = true
