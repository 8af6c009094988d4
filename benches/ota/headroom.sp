* OTA headroom: VDS - VDSAT of the first finger of every device, unity-gain follower at rest
* Device parameters need the schematic's names: run with signoff sim --schematic.
.param vcm=0.6 cload=2p iref=5u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 {vcm}
Xdut inp out out ibias vdd vss ota
Cload out 0 {cload}

.control
op
let margin_m1 = abs(@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m2 = abs(@m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m3 = abs(@m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_m4 = abs(@m.xdut.xm4_1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm4_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_m5 = abs(@m.xdut.xm5_1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm5_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m6 = abs(@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m7 = abs(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m8 = abs(@m.xdut.xm8_1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm8_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_v = v(xdut.tail)
let vdsat_m5 = abs(@m.xdut.xm5_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print tail_v vdsat_m5
print margin_m1 margin_m2 margin_m3 margin_m4 margin_m5 margin_m6 margin_m7 margin_m8
.endc
.end
