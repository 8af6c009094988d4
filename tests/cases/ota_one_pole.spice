* One-pole stand-in for the OTA, for bench tests: gm = 2 pi 10 MHz x 2 pF into out, 126 dB of DC gain
* With 2 pF at out the follower's loop crosses at 10 MHz.
.subckt ota inp inn out ibias vdd vss
Vmid mid vss 0.6
G1 mid out inp inn 125.66370614359172u
Rout out mid 1e10
Rbias ibias vss 100k
Rsupply vdd vss 30k
.ends ota
