* Static stand-in for the OTA, for bench tests: out = 0.6 + 0.35 tanh(1000 (inp - inn) / 0.35), no poles
.subckt ota inp inn out ibias vdd vss
Bout out vss V = 0.6 + 0.35*tanh(1000*(v(inp) - v(inn))/0.35)
Rbias ibias vss 100k
Rsupply vdd vss 30k
.ends ota
