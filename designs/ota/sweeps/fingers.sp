* LVT finger sweeps at the OTA's finger shapes: VGS, gm/ID, gm/gds and VDSAT at set drain currents
* Each finger is held at a fixed |VDS| and its gate is swept; the figures are read where ID crosses each current.
.include models.spice
.include temperature.spice

Vdd vdd 0 1.08

* PAIR FINGER, nfet w=4 l=1, |VDS| 0.15 V
Vd_pair d_pair 0 0.15
Vg_pair g_pair 0 0
Xpair d_pair g_pair 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1

* SINK FINGER, nfet w=6 l=2, |VDS| 0.1 V
Vd_sink d_sink 0 0.1
Vg_sink g_sink 0 0
Xsink d_sink g_sink 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1

* LOAD FINGER, pfet w=3 l=1.5, |VDS| 0.3 V
Vd_load d_load 0 0.78
Vg_load g_load 0 1.08
Xload d_load g_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1

* DRIVE FINGER, pfet w=4 l=1.5, |VDS| 0.48 V
Vd_drive d_drive 0 0.60
Vg_drive g_drive 0 1.08
Xdrive d_drive g_drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1

.control
save @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xpair.msky130_fd_pr__nfet_01v8_lvt[vdsat] i(vd_pair) v(g_pair)
dc vg_pair 0.2 0.9 0.5m
let current = abs(i(vd_pair))
let vgate = v(g_pair)
let gmid = @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gm]/current
let intrinsic = @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xpair.msky130_fd_pr__nfet_01v8_lvt[gds]
let sat = abs(@m.xpair.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas dc vgs_pair_0 find vgate when current=0.25u
meas dc gmid_pair_0 find gmid when current=0.25u
meas dc intrinsic_pair_0 find intrinsic when current=0.25u
meas dc vdsat_pair_0 find sat when current=0.25u
echo "ROW pair 0.25u $&gmid_pair_0 $&intrinsic_pair_0 $&vdsat_pair_0 $&vgs_pair_0"
meas dc vgs_pair_1 find vgate when current=0.5u
meas dc gmid_pair_1 find gmid when current=0.5u
meas dc intrinsic_pair_1 find intrinsic when current=0.5u
meas dc vdsat_pair_1 find sat when current=0.5u
echo "ROW pair 0.5u $&gmid_pair_1 $&intrinsic_pair_1 $&vdsat_pair_1 $&vgs_pair_1"
meas dc vgs_pair_2 find vgate when current=1u
meas dc gmid_pair_2 find gmid when current=1u
meas dc intrinsic_pair_2 find intrinsic when current=1u
meas dc vdsat_pair_2 find sat when current=1u
echo "ROW pair 1u $&gmid_pair_2 $&intrinsic_pair_2 $&vdsat_pair_2 $&vgs_pair_2"
meas dc vgs_pair_3 find vgate when current=2u
meas dc gmid_pair_3 find gmid when current=2u
meas dc intrinsic_pair_3 find intrinsic when current=2u
meas dc vdsat_pair_3 find sat when current=2u
echo "ROW pair 2u $&gmid_pair_3 $&intrinsic_pair_3 $&vdsat_pair_3 $&vgs_pair_3"
meas dc vgs_pair_4 find vgate when current=4u
meas dc gmid_pair_4 find gmid when current=4u
meas dc intrinsic_pair_4 find intrinsic when current=4u
meas dc vdsat_pair_4 find sat when current=4u
echo "ROW pair 4u $&gmid_pair_4 $&intrinsic_pair_4 $&vdsat_pair_4 $&vgs_pair_4"
destroy all
save @m.xsink.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xsink.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xsink.msky130_fd_pr__nfet_01v8_lvt[vdsat] i(vd_sink) v(g_sink)
dc vg_sink 0.2 0.9 0.5m
let current = abs(i(vd_sink))
let vgate = v(g_sink)
let gmid = @m.xsink.msky130_fd_pr__nfet_01v8_lvt[gm]/current
let intrinsic = @m.xsink.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xsink.msky130_fd_pr__nfet_01v8_lvt[gds]
let sat = abs(@m.xsink.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas dc vgs_sink_0 find vgate when current=0.25u
meas dc gmid_sink_0 find gmid when current=0.25u
meas dc intrinsic_sink_0 find intrinsic when current=0.25u
meas dc vdsat_sink_0 find sat when current=0.25u
echo "ROW sink 0.25u $&gmid_sink_0 $&intrinsic_sink_0 $&vdsat_sink_0 $&vgs_sink_0"
meas dc vgs_sink_1 find vgate when current=0.5u
meas dc gmid_sink_1 find gmid when current=0.5u
meas dc intrinsic_sink_1 find intrinsic when current=0.5u
meas dc vdsat_sink_1 find sat when current=0.5u
echo "ROW sink 0.5u $&gmid_sink_1 $&intrinsic_sink_1 $&vdsat_sink_1 $&vgs_sink_1"
meas dc vgs_sink_2 find vgate when current=1u
meas dc gmid_sink_2 find gmid when current=1u
meas dc intrinsic_sink_2 find intrinsic when current=1u
meas dc vdsat_sink_2 find sat when current=1u
echo "ROW sink 1u $&gmid_sink_2 $&intrinsic_sink_2 $&vdsat_sink_2 $&vgs_sink_2"
meas dc vgs_sink_3 find vgate when current=2u
meas dc gmid_sink_3 find gmid when current=2u
meas dc intrinsic_sink_3 find intrinsic when current=2u
meas dc vdsat_sink_3 find sat when current=2u
echo "ROW sink 2u $&gmid_sink_3 $&intrinsic_sink_3 $&vdsat_sink_3 $&vgs_sink_3"
meas dc vgs_sink_4 find vgate when current=4u
meas dc gmid_sink_4 find gmid when current=4u
meas dc intrinsic_sink_4 find intrinsic when current=4u
meas dc vdsat_sink_4 find sat when current=4u
echo "ROW sink 4u $&gmid_sink_4 $&intrinsic_sink_4 $&vdsat_sink_4 $&vgs_sink_4"
destroy all
save @m.xload.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xload.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xload.msky130_fd_pr__pfet_01v8_lvt[vdsat] i(vd_load) v(g_load)
dc vg_load 0.88 0.05 -0.5m
let current = abs(i(vd_load))
let vgate = 1.08 - v(g_load)
let gmid = @m.xload.msky130_fd_pr__pfet_01v8_lvt[gm]/current
let intrinsic = @m.xload.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xload.msky130_fd_pr__pfet_01v8_lvt[gds]
let sat = abs(@m.xload.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc vgs_load_0 find vgate when current=0.25u
meas dc gmid_load_0 find gmid when current=0.25u
meas dc intrinsic_load_0 find intrinsic when current=0.25u
meas dc vdsat_load_0 find sat when current=0.25u
echo "ROW load 0.25u $&gmid_load_0 $&intrinsic_load_0 $&vdsat_load_0 $&vgs_load_0"
meas dc vgs_load_1 find vgate when current=0.5u
meas dc gmid_load_1 find gmid when current=0.5u
meas dc intrinsic_load_1 find intrinsic when current=0.5u
meas dc vdsat_load_1 find sat when current=0.5u
echo "ROW load 0.5u $&gmid_load_1 $&intrinsic_load_1 $&vdsat_load_1 $&vgs_load_1"
meas dc vgs_load_2 find vgate when current=1u
meas dc gmid_load_2 find gmid when current=1u
meas dc intrinsic_load_2 find intrinsic when current=1u
meas dc vdsat_load_2 find sat when current=1u
echo "ROW load 1u $&gmid_load_2 $&intrinsic_load_2 $&vdsat_load_2 $&vgs_load_2"
meas dc vgs_load_3 find vgate when current=2u
meas dc gmid_load_3 find gmid when current=2u
meas dc intrinsic_load_3 find intrinsic when current=2u
meas dc vdsat_load_3 find sat when current=2u
echo "ROW load 2u $&gmid_load_3 $&intrinsic_load_3 $&vdsat_load_3 $&vgs_load_3"
meas dc vgs_load_4 find vgate when current=4u
meas dc gmid_load_4 find gmid when current=4u
meas dc intrinsic_load_4 find intrinsic when current=4u
meas dc vdsat_load_4 find sat when current=4u
echo "ROW load 4u $&gmid_load_4 $&intrinsic_load_4 $&vdsat_load_4 $&vgs_load_4"
destroy all
save @m.xdrive.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdrive.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat] i(vd_drive) v(g_drive)
dc vg_drive 0.88 0.05 -0.5m
let current = abs(i(vd_drive))
let vgate = 1.08 - v(g_drive)
let gmid = @m.xdrive.msky130_fd_pr__pfet_01v8_lvt[gm]/current
let intrinsic = @m.xdrive.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xdrive.msky130_fd_pr__pfet_01v8_lvt[gds]
let sat = abs(@m.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc vgs_drive_0 find vgate when current=0.25u
meas dc gmid_drive_0 find gmid when current=0.25u
meas dc intrinsic_drive_0 find intrinsic when current=0.25u
meas dc vdsat_drive_0 find sat when current=0.25u
echo "ROW drive 0.25u $&gmid_drive_0 $&intrinsic_drive_0 $&vdsat_drive_0 $&vgs_drive_0"
meas dc vgs_drive_1 find vgate when current=0.5u
meas dc gmid_drive_1 find gmid when current=0.5u
meas dc intrinsic_drive_1 find intrinsic when current=0.5u
meas dc vdsat_drive_1 find sat when current=0.5u
echo "ROW drive 0.5u $&gmid_drive_1 $&intrinsic_drive_1 $&vdsat_drive_1 $&vgs_drive_1"
meas dc vgs_drive_2 find vgate when current=1u
meas dc gmid_drive_2 find gmid when current=1u
meas dc intrinsic_drive_2 find intrinsic when current=1u
meas dc vdsat_drive_2 find sat when current=1u
echo "ROW drive 1u $&gmid_drive_2 $&intrinsic_drive_2 $&vdsat_drive_2 $&vgs_drive_2"
meas dc vgs_drive_3 find vgate when current=2u
meas dc gmid_drive_3 find gmid when current=2u
meas dc intrinsic_drive_3 find intrinsic when current=2u
meas dc vdsat_drive_3 find sat when current=2u
echo "ROW drive 2u $&gmid_drive_3 $&intrinsic_drive_3 $&vdsat_drive_3 $&vgs_drive_3"
meas dc vgs_drive_4 find vgate when current=4u
meas dc gmid_drive_4 find gmid when current=4u
meas dc intrinsic_drive_4 find intrinsic when current=4u
meas dc vdsat_drive_4 find sat when current=4u
echo "ROW drive 4u $&gmid_drive_4 $&intrinsic_drive_4 $&vdsat_drive_4 $&vgs_drive_4"
destroy all
.endc
.end
