* OTA headroom: VDS - max(VDSAT, 4 kT/q) of the first finger of every device, unity-gain follower at rest
* Device parameters need the schematic's names: run with signoff sim --schematic.
.param vcm=0.6 cload=2p iref=5u

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 {vcm}
Xdut inp out out ibias vdd vss ota
Cload out 0 {cload}

* Four thermal voltages at the simulation temperature, as a node voltage.
Bthermal thermal 0 V = 4*1.380649e-23*(temper + 273.15)/1.602176634e-19
Rthermal thermal 0 1

.control
op
let four_vt = v(thermal)
let vds_m1 = abs(@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let vds_m2 = abs(@m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let vds_m3 = abs(@m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[vds])
let vds_m4 = abs(@m.xdut.xm4_1.msky130_fd_pr__pfet_01v8_lvt[vds])
let vds_m5 = abs(@m.xdut.xm5_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let vds_m6 = abs(@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let vds_m7 = abs(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8_lvt[vds])
let vds_m8 = abs(@m.xdut.xm8_1.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat_m1 = abs(@m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vdsat_m2 = abs(@m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vdsat_m3 = abs(@m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_m4 = abs(@m.xdut.xm4_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_m5 = abs(@m.xdut.xm5_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vdsat_m6 = abs(@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vdsat_m7 = abs(@m.xdut.xm7_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vdsat_m8 = abs(@m.xdut.xm8_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_m1 = vds_m1 - max(vdsat_m1, four_vt)
let headroom_m2 = vds_m2 - max(vdsat_m2, four_vt)
let headroom_m3 = vds_m3 - max(vdsat_m3, four_vt)
let headroom_m4 = vds_m4 - max(vdsat_m4, four_vt)
let headroom_m5 = vds_m5 - max(vdsat_m5, four_vt)
let headroom_m6 = vds_m6 - max(vdsat_m6, four_vt)
let headroom_m7 = vds_m7 - max(vdsat_m7, four_vt)
let headroom_m8 = vds_m8 - max(vdsat_m8, four_vt)
* Tail and second-stage currents against their mirror values, finger for finger with M6.
let tail_ratio = @m.xdut.xm5_1.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[id]
let stage_ratio = @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_v = v(xdut.tail)
let n1_v = v(xdut.n1)
print four_vt tail_v n1_v vdsat_m5 tail_ratio stage_ratio
print headroom_m1 headroom_m2 headroom_m3 headroom_m4 headroom_m5 headroom_m6 headroom_m7 headroom_m8
.endc
.end
