* OTA nulling zero beside the loop crossing: the loop bench with the operating point of M8, RZ and CM
* Device parameters need the schematic's names: run with signoff sim --schematic. zero.py computes fz after the run.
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
op
let gm8_finger = @m.xdut.xm8_1.msky130_fd_pr__pfet_01v8_lvt[gm]
let rz_ohm = @r.xdut.xrz.x0.rbody[resistance] + @r.xdut.xrz.x0.rhead[resistance]
let cm_farad = @c.xdut.xcm_1.c1[capacitance]
print gm8_finger rz_ohm cm_farad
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
.endc
.end
