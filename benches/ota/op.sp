* OTA supply current: unity-gain follower at rest
.param vcm=0.6 cload=2p iref=5u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 {vcm}
Xdut inp out out ibias vdd vss ota
Cload out 0 {cload}

.control
op
let idd_ua = -i(vdd)*1e6
let offset_mv = 1000*(v(out) - v(inp))
print idd_ua offset_mv
print v(out) v(xdut.n1) v(xdut.tail)
.endc
.end
