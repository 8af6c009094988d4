* Slew-limited stand-in for the OTA, for bench tests: 1 mS into out, clamped at +8 uA and -6 uA
* With 2 pF at out it slews at 4 V/us rising and 3 V/us falling.
.subckt ota inp inn out ibias vdd vss
Vmid mid vss 0.6
Bout vss out I = max(min(1e-3*(v(inp) - v(inn)), 8u), -6u)
Rout out mid 1e9
Rbias ibias vss 100k
Rsupply vdd vss 30k
.ends ota
