* OTA input-referred noise density at 100 kHz: RC-loop bench
.param vcm=0.6 cload=2p iref=5u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 dc {vcm} ac 1
Rc out inn 1T
Cc inn 0 1
Xdut inp inn out ibias vdd vss ota
Cload out 0 {cload}

* inoise_spectrum is already a density in V/rtHz, and meas does not read a noise plot, so the one point is read directly.
.control
* A dead amplifier gives zero noise at its output and prints zero, so the gain is checked first.
ac lin 1 100k 100k
let gain = mag(v(out))
if gain < 1
  echo "Error: the open-loop gain at 100 kHz is under 1, so no input-referred noise is measured"
end
noise v(out) vin lin 1 100k 100k
let noise_nv = inoise_spectrum*1e9
print noise_nv
.endc
.end
