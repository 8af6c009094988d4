* OTA power-supply rejection at 10 kHz: RC-loop bench, differential then vdd AC, ratio of the two gains
.param vcm=0.6 cload=2p iref=5u

Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 dc {vcm} ac 1
Rc out inn 1T
Cc inn 0 1
Xdut inp inn out ibias vdd vss ota
Cload out 0 {cload}

.control
ac lin 1 10k 10k
let differential = mag(v(out))
if differential < 1
  echo "Error: the differential gain is under 1, so no rejection is measured"
end
alter vin ac = 0
alter vdd ac = 1
ac lin 1 10k 10k
let supply = mag(v(out))
let psrr_db = db(ac1.differential/supply)
print psrr_db
.endc
.end
