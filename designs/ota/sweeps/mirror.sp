* Tail mirror: one M5 finger against its M6 diode at 1.25 uA, I5/I6 against the finger's VDS, at L = 2 and 4 um
.include models.spice
.include temperature.spice

* L = 2 UM
I6a 0 ga 1.25u
X6a ga ga 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1
Vda da 0 0.1
X5a da ga 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1

* L = 4 UM
I6b 0 gb 1.25u
X6b gb gb 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=1
Vdb db 0 0.1
X5b db gb 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=4 nf=1

.control
* Both sweeps run 40 to 600 mV, so the second run's scale reads the first run's ratio too.
dc vda 0.04 0.6 0.005
let ratio_a = -i(vda)/1.25u
dc vdb 0.04 0.6 0.005
let ratio_b = -i(vdb)/1.25u
foreach vds 0.075 0.1 0.15 0.2 0.3
  meas dc ra find dc1.ratio_a at=$vds
  meas dc rb find ratio_b at=$vds
  echo "ROW $vds $&ra $&rb"
end
.endc
.end
