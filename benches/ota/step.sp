* OTA unity-gain frequency from a 10 mV step in the unity-gain follower, cload at out
* gbw_mhz = ln 9 / (2 pi t_rise) for the 10% to 90% rise time, which is exact for a one-pole loop.
.param vcm=0.6 cload=2p iref=5u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 pwl(0 {vcm} 0.2u {vcm} 0.2001u {vcm + 0.01} 1.2u {vcm + 0.01})
Xdut inp out out ibias vdd vss ota
Cload out 0 {cload}

.control
tran 0.5n 1.2u 0 1n
meas tran start find v(out) at=0.19u
meas tran final find v(out) at=1.19u
let low_level = start + 0.1*(final - start)
let high_level = start + 0.9*(final - start)
meas tran t10 when v(out)=$&low_level rise=1 from=0.2u
meas tran t90 when v(out)=$&high_level rise=1 from=0.2u
let gbw_mhz = ln(9)/(2*pi*(t90 - t10))/1e6
print gbw_mhz
.endc
.end
