* OTA output swing: inverting gain of -1, slow ramp, slope band of 5% about midscale (out = vcm)
.param vcm=0.6 cload=2p iref=5u rbench=100k
.param vstart={2*vcm - vdd - 0.1} vstop={2*vcm + 0.1} tramp=100u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vcm inp 0 {vcm}
Vramp vin 0 pwl(0 {vstart} {tramp} {vstop})
Rin vin inn {rbench}
Rfb inn out {rbench}
Xdut inp inn out ibias vdd vss ota
Cload out 0 {cload}

.control
tran 100n 100u
let slope = deriv(v(out))
meas tran tmid when v(out)=v(inp) fall=1
meas tran slope_mid find slope at=$&tmid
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
print swing_vpp
.endc
.end
