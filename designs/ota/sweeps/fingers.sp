* LVT finger sweeps at the OTA's finger shapes: gm/ID, gm/gds and VDSAT against drain current
* Each finger is held at its VDS by a servo on its gate, and fed a swept drain current.
.include models.spice
.include temperature.spice
.param ipair=0.5u iload=0.5u isink=1.25u idrive=1.25u

Vdd vdd 0 1.08

* PAIR FINGER, nfet 4 / 1, VDS 0.15 V
Vpair_d rpair 0 0.15
Ipair vdd dpair {ipair}
Epair gpair 0 dpair rpair 1e4
Xpair dpair gpair 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1

* SINK FINGER, nfet 6 / 2, VDS 0.1 V
Vsink_d rsink 0 0.1
Isink vdd dsink {isink}
Esink gsink 0 dsink rsink 1e4
Xsink dsink gsink 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1

* LOAD FINGER, pfet 3 / 1.5, VSD 0.3 V
Vload_d rload 0 0.78
Iload dload 0 {iload}
Eload gload 0 dload rload -1e4
Xload dload gload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 nf=1

* DRIVER FINGER, pfet 4 / 1.5, VSD 0.48 V
Vdrive_d rdrive 0 0.6
Idrive ddrive 0 {idrive}
Edrive gdrive 0 ddrive rdrive -1e4
Xdrive ddrive gdrive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1

.control
foreach current 0.25u 0.5u 1u 2u 4u
  alterparam ipair = $current
  alterparam iload = $current
  alterparam isink = $current
  alterparam idrive = $current
  reset
  op
  let gmid = @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(@m.xpair.msky130_fd_pr__nfet_01v8_lvt[id])
  let intrinsic = @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xpair.msky130_fd_pr__nfet_01v8_lvt[gds]
  let sat = abs(@m.xpair.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let vgate = abs(v(gpair))
  echo "ROW pair $current $&gmid $&intrinsic $&sat $&vgate"
  let gmid = @m.xsink.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(@m.xsink.msky130_fd_pr__nfet_01v8_lvt[id])
  let intrinsic = @m.xsink.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xsink.msky130_fd_pr__nfet_01v8_lvt[gds]
  let sat = abs(@m.xsink.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let vgate = abs(v(gsink))
  echo "ROW sink $current $&gmid $&intrinsic $&sat $&vgate"
  let gmid = @m.xload.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xload.msky130_fd_pr__pfet_01v8_lvt[id])
  let intrinsic = @m.xload.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xload.msky130_fd_pr__pfet_01v8_lvt[gds]
  let sat = abs(@m.xload.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vgate = abs(1.08 - v(gload))
  echo "ROW load $current $&gmid $&intrinsic $&sat $&vgate"
  let gmid = @m.xdrive.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xdrive.msky130_fd_pr__pfet_01v8_lvt[id])
  let intrinsic = @m.xdrive.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xdrive.msky130_fd_pr__pfet_01v8_lvt[gds]
  let sat = abs(@m.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vgate = abs(1.08 - v(gdrive))
  echo "ROW drive $current $&gmid $&intrinsic $&sat $&vgate"
end
.endc
.end
