* OTA common-mode rejection at 1 kHz: RC-loop bench, differential then common-mode AC, ratio of the two gains
* Vcm drives the foot of Cc, so that above the loop's corner inn follows it as inp does.
.param vcm=0.6 cload=2p iref=5u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 dc {vcm} ac 1
Vcm foot 0 dc 0 ac 0
Rc out inn 1T
Cc inn foot 1
Xdut inp inn out ibias vdd vss ota
Cload out 0 {cload}

.control
ac lin 1 1k 1k
let differential = mag(v(out))
if differential < 1
  echo "Error: the differential gain is under 1, so no rejection is measured"
end
alter vcm ac = 1
ac lin 1 1k 1k
let common = mag(v(out))
let cmrr_db = db(ac1.differential/common)
print cmrr_db
.endc
.end
