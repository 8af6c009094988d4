* OTA open-loop output impedance at 1 kHz: RC-loop bench, AC current into out, inputs quiet
.param vcm=0.6 cload=2p iref=5u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 {vcm}
Rc out inn 1T
Cc inn 0 1
Xdut inp inn out ibias vdd vss ota
Cload out 0 {cload}
Iout 0 out dc 0 ac 1

.control
ac lin 1 1k 1k
let zout_kohm = mag(v(out))/1000
print zout_kohm
.endc
.end
