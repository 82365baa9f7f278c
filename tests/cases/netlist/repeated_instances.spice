* parallel units written as repeated instances, which passes
.subckt unit a b
XM1 a b b b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
.ends unit
.subckt pair a b
Xleft a b unit
Xright a b unit
Xkit a b b b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 m=1
.ends pair
