* seeded case: a macromodel whose gain element names a node count that
* ngspice can't read, so the seed run ends in an error
.subckt boosted_opamp inp inn out ibias vdd vss
Ggain vss x inp 1m
Rgain x vss 10Meg
Eout out vss x vss 1
Rbias ibias vss 100k
.ends
