* boosted_opamp, extracted by Magic
X0 n1 g4 n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=1
Cw0 n1 vss 1e-14
Cw1 n2 vss 1e-14
