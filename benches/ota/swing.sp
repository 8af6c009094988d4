* OTA output swing: inverting gain of -1, slow ramp, slope band of 5% about midscale (out = vcm)
.param vcm=0.6 cload=2p iref=5u rbench=100k
.param vstart={2*vcm - vdd - 0.1} vstop={2*vcm + 0.1} tramp=1m

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vcm inp 0 {vcm}
Vramp vin 0 pwl(0 {vstart} {tramp} {vstop})
Rin vin inn {rbench}
Rfb inn out {rbench}
Xdut inp inn out ibias vdd vss ota
Cload out 0 {cload}

* A 1 ms ramp reads within 1 mV of a 2 ms one at every corner; 100 us read up to 52 mV high.
.control
tran 1u 1m
let slope = deriv(v(out))
let rate = deriv(v(vin))
meas tran tmid when v(out)=v(inp) fall=1
meas tran slope_mid find slope at=$&tmid
meas tran rate_mid find rate at=$&tmid
let off_band = abs(slope/slope_mid - 1)
let band_start = off_band[0]
let band_end = off_band[length(off_band) - 1]
if band_start < 0.05 | band_end < 0.05
  echo "Error: the ramp ends inside the 5% slope band, so the swing is not measured"
end
meas tran t_high when off_band=0.05 fall=last to=$&tmid
meas tran t_low when off_band=0.05 rise=1 from=$&tmid
meas tran out_high find v(out) at=$&t_high
meas tran out_low find v(out) at=$&t_low
let swing_vpp = out_high - out_low
* Open-loop gain from the closed-loop slope g = 1/(1 + 2/A) of the gain of -1, at midscale and at the band edges.
let closed_mid = -slope_mid/rate_mid
let closed_edge = 0.95*closed_mid
let gain_mid_vv = 2*closed_mid/(1 - closed_mid)
let gain_edge_vv = 2*closed_edge/(1 - closed_edge)
print swing_vpp gain_mid_vv gain_edge_vv
.endc
.end
