* boosted_opamp, extracted by Magic
.subckt boosted_opamp inp inn out ibias vdd vss
X0 n1a inn tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X1 tail inp n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X2 n1 g4 n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X3 n1a g3 n4 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
X4 n3 g8 n2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X5 n3a g7 n4 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29
+ as=0.725 ps=5.29 w=5 l=1
X6 out n2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X7 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X8 out n1 sky130_fd_pr__cap_mim_m3_1 l=15 w=15
Cw0 n1 vss 1.23456e-14
Cw1 n1 n1a 4.5678e-15
Cw2 n1 n2 3.32419e-15
Cw3 n2 vss 8.1e-15
Cw4 n2 out 2.17302e-15
Cw5 n3 vdd 1.5e-14
Cw6 n3 n3a 2e-15
Cw7 n4 vss 1e-14
Cw8 n4 n1a 3e-15
Cw9 out vss 4e-14
Cw10 out vdd 2.5e-14
Cw11 n1a vss 9e-15
Cw12 inp inn 1e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends boosted_opamp
