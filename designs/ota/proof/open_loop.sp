* OTA open loop for the engine proof: bias held by the RC loop, cload at out
.include models.spice
.include ota.spice
.temp 27
.param vdd=1.2
* CONDITIONS

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 dc {vcm} ac 1
Rc out inn 1T
Cc inn 0 1
Xdut inp inn out ibias vdd vss ota
Cload out 0 {cload}

.control
op
echo "BEGIN op"
print v(out) v(xdut.n1) v(xdut.tail)
* PROBES
echo "END op"

ac dec 100 0.1 1g
let magnitude = mag(v(out))
let phase = cph(v(out))*180/pi
wrdata ac.txt magnitude phase

* The zeros and poles print as "zero(N) = real,imaginary" in rad/s.
pz inp 0 out 0 vol pz
echo "BEGIN pz"
print all
echo "END pz"

* A noise run at one frequency leaves its spectral plot current, so print all gives densities in V/rtHz.
noise v(out) vin lin 1 1k 1k 1
echo "BEGIN noise 1000"
print all
echo "END noise 1000"
noise v(out) vin lin 1 100k 100k 1
echo "BEGIN noise 100000"
print all
echo "END noise 100000"
.endc
.end
