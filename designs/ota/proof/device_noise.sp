* Drain-current noise of one finger of each OTA device at its operating point
* Each finger sits between sources at the .op's VGS, VDS and VBS, and H senses its drain current at 1 V/A.
.include models.spice
.include fingers.spice
.temp 27

.control
* NOISE RUNS
.endc
.end
