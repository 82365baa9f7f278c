* input_pair: M1 and M2 of the first stage with the tail source MB
* M1 and M2 are four units each (ABBA over BAAB in the layout), every unit
* 4 fingers of 5 um at L = 2.5 um; the four end units are shorted dummies.
.subckt input_pair d1 d2 inp inn tail vbn vss
XM1a d1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
XM1b d1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
XM1c d1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
XM1d d1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
XM2a d2 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
XM2b d2 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
XM2c d2 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
XM2d d2 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
XMB tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=8
XD1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
XD2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
XD3 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
XD4 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2.5 nf=4
.ends input_pair
