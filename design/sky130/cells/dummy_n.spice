* dummy_n: end dummy of the input-pair rows, every terminal on vss
.subckt dummy_n vss
XD vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
.ends dummy_n
