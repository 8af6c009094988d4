* Static stand-in for the OTA with set common-mode and supply gains, for bench tests
* out = 0.6 + 1000 (inp - inn) + 0.1 (common mode - 0.6) + 0.05 (vdd - 1.2)
.subckt ota inp inn out ibias vdd vss
Bout out vss V = 0.6 + 1000*(v(inp) - v(inn)) + 0.1*((v(inp) + v(inn))/2 - 0.6) + 0.05*(v(vdd) - 1.2)
Rbias ibias vss 100k
Rsupply vdd vss 30k
.ends ota
