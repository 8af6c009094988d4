* Dead stand-in for the OTA, for bench tests: the output sits at 0.6 V whatever the inputs do
.subckt ota inp inn out ibias vdd vss
Bout out vss V = 0.6
Cinp inp vss 10f
Cinn inn vss 10f
Rbias ibias vss 100k
Rsupply vdd vss 30k
.ends ota
