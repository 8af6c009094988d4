* OTA slew rate: unity-gain follower, cload at out, a step up and a step down between 0.55 and 0.75 V
* Both levels lie inside the follower's input range at every corner at 27 C and 1.2 V (inrange.sp): 0.48 to
* 0.53 V at the low edge, 0.82 to 1.06 V at the high edge. The slope is taken from 10% to 50% of each step,
* where the pair is fully steered and the output moves at I5/CM.
.param vcm=0.6 cload=2p iref=5u low=0.55 high=0.75

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias {iref}
Vin inp 0 pwl(0 {low} 0.5u {low} 0.501u {high} 2u {high} 2.001u {low} 3.5u {low})
Xdut inp out out ibias vdd vss ota
Cload out 0 {cload}

.control
* The step limit holds only on the flat parts; the timestep control refines every edge.
tran 1n 3.5u 0 5n
meas tran up10 when v(out)=0.57 rise=1 from=0.5u
meas tran up50 when v(out)=0.65 rise=1 from=0.5u
meas tran down10 when v(out)=0.73 fall=1 from=2u
meas tran down50 when v(out)=0.65 fall=1 from=2u
let rising_vus = 0.08/(up50 - up10)/1e6
let falling_vus = 0.08/(down50 - down10)/1e6
let slew_vus = rising_vus
if falling_vus < rising_vus
  let slew_vus = falling_vus
end
print rising_vus falling_vus slew_vus
.endc
.end
