* Static stand-in for the OTA behind 47 kOhm of output resistance, for bench tests
.subckt ota inp inn out ibias vdd vss
Bint int vss V = 0.6 + 1000*(v(inp) - v(inn))
Rout int out 47k
Rbias ibias vss 100k
Rsupply vdd vss 30k
.ends ota
