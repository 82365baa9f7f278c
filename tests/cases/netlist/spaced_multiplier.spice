* planted case: m = 2 written with spaces and on a continuation line
.subckt unit a b
XM1 a b b b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
.ends unit
Xtop a b
+ unit m = 2
