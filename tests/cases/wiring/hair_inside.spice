* boosted_opamp, extracted by Magic
.subckt boosted_opamp inp inn out ibias vdd vss
X0 n1 g4 n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X1 n1a g3 n4 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X2 n3 g8 n2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X3 out n2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
Cw0 n1 vss 1e-14
Cw1 n3 vdd 1e-14
Cw2 n4 vss 1e-14
Cw3 out vss 1e-14
Cw4 n2 vss 2.0000001e-14
Cw5 n2 n3 1e-14
.ends boosted_opamp
