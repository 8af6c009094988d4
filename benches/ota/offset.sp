* OTA input offset: unity-gain follower at rest, out minus inp
.param vcm=0.6 cload=2p iref=5u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 {vcm}
Xdut inp out out ibias vdd vss ota
Cload out 0 {cload}

.control
op
let offset_mv = 1000*(v(out) - v(inp))
print offset_mv
.endc
.end
