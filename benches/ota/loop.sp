* OTA loop gain in the unity-gain follower: Tian probe between out and inn, two AC runs
.param vcm=0.6 cload=2p iref=5u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 {vcm}
Xdut inp inn out ibias vdd vss ota
Cload out 0 {cload}

* PROBE
* Vprobe injects in series from out (driver side) to inn (load side); Iprobe injects into out.
Vprobe inn out dc 0 ac 1
Iprobe 0 out dc 0 ac 0

.control
ac dec 40 1 1g
let tv = -v(out)/v(inn)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1g
let forward = -i(vprobe)
let ti = (1 - forward)/forward
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac gain_db find tdb at=1
meas ac ugf when tdb=0
meas ac phase_at_ugf find tph when tdb=0
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_at_ugf
print ugf_mhz pm_deg
* Gain margin exists only where the phase reaches -180 deg inside the sweep.
let past_180 = vecmax(tph lt -180)
if past_180 > 0
  meas ac tdb_at_180 find tdb when tph=-180
  let gm_db = -tdb_at_180
  print gm_db
end
.endc
.end
