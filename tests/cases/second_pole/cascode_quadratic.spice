* Small-signal model of the two-stage op-amp at the second-pole test point, cascodes with finite gm
* Both Cc return through the cascode sources (n1, n3), whose current goes to node 2 (n2).
* The boosters have crossed over well below the pair, so the cascode gates are AC ground.
.param gm1=0.6m gmc=0.67m gm10=1m cc=2.65p c2=0.25p cl=10p
Vin vin 0 dc 0 ac 1
G1 n1 0 vin 0 {gm1}
Gc4 n2 n1 0 n1 {gmc}
Gc8 n3 n2 n3 0 {gmc}
G10 out 0 n2 0 {gm10}
R2 n2 0 1e9
Ro out 0 1e6
R1 n1 0 1e6
R3 n3 0 1e6
Cc1 out n1 {cc}
Cc2 out n3 {cc}
C2 n2 0 {c2}
Cl out 0 {cl}
.control
pz vin 0 out 0 vol pol
print all
.endc
.end
