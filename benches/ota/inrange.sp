* OTA input common-mode range: unity-gain follower swept in DC
* The low edge is where the tail current falls to 90% of its value at vcm, the high edge where the follower's
* slope falls under 0.99. A characterisation bench for signoff sim --schematic, which names the tail's fingers.
.param vcm=0.6 cload=2p iref=5u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 {vcm}
Xdut inp out out ibias vdd vss ota
Cload out 0 {cload}

.control
op
let top = v(vdd)
save all @m.xdut.xm5_1.msky130_fd_pr__nfet_01v8_lvt[id]
dc vin 0 $&top 2m
let slope = deriv(v(out))
let vin = v(inp)
let tail = @m.xdut.xm5_1.msky130_fd_pr__nfet_01v8_lvt[id]
meas dc tail_mid find tail when vin=0.6
let tail_share = tail/tail_mid
meas dc in_low when tail_share=0.9 rise=last to=0.6
meas dc in_high when slope=0.99 fall=1 from=0.6
print in_low in_high
.endc
.end
