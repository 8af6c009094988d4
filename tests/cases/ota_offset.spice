* Static stand-in for the OTA with 2 mV of input offset, for bench tests: out = 0.6 + 1000 (inp - inn + 2 mV)
.subckt ota inp inn out ibias vdd vss
Bout out vss V = 0.6 + 1000*(v(inp) - v(inn) + 2m)
Rbias ibias vss 100k
Rsupply vdd vss 30k
.ends ota
