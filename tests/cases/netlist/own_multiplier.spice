* planted case: m= on an instance of our own subcircuit, which must be refused
.subckt unit a b
XM1 a b b b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
.ends unit
.subckt pair a b
Xleft a b unit m=2
Xright a b unit
.ends pair
