* Static stand-in for the OTA, for bench tests: out = 0.6 + 1000 (inp - inn), never clips
.subckt ota inp inn out ibias vdd vss
Bout out vss V = 0.6 + 1000*(v(inp) - v(inn))
Rbias ibias vss 100k
Rsupply vdd vss 30k
.ends ota
