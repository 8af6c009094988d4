* Noiseless stand-in for the OTA behind a 10 kOhm resistor in series with inp, for bench tests
* Its input-referred noise is the resistor's sqrt(4kTR), 12.87 nV/rtHz at 27 C.
.subckt ota inp inn out ibias vdd vss
Rn inp inside 10k
Bout out vss V = 0.6 + 1000*(v(inside) - v(inn))
Rbias ibias vss 100k
Rsupply vdd vss 30k
.ends ota
