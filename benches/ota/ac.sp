* OTA open-loop gain and unity-gain frequency: bias held by an RC loop, cload at out
.param vcm=0.6 cload=2p iref=5u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 dc {vcm} ac 1
Rc out inn 1T
Cc inn 0 1
Xdut inp inn out ibias vdd vss ota
Cload out 0 {cload}

.control
ac dec 40 0.1 1g
let gain = vdb(out)
let phase = cph(v(out))*180/pi
meas ac gain_db find gain at=1
meas ac gbw when gain=0
meas ac phase_at_gbw find phase when gain=0
let gbw_mhz = gbw/1e6
let pm_deg = 180 + phase_at_gbw
print gbw_mhz pm_deg
.endc
.end
