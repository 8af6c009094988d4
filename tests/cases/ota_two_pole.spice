* Linear two-pole stand-in for the OTA, for bench tests: 60 dB, poles at 10 kHz and (with 2 pF at out) 20 MHz
.subckt ota inp inn out ibias vdd vss
Vmid mid vss 0.6
Cinp inp vss 10f
Cinn inn vss 10f
G1 mid n1 inp inn 1e-4
R1 n1 mid 1e5
C1 n1 mid 159.1549430918954p
G2 mid out n1 mid 25.132741228718345m
R2 out mid 3978.8735772973836
Rbias ibias vss 100k
Rsupply vdd vss 30k
.ends ota
