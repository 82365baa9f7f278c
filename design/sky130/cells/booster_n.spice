* booster_n: NMOS gain booster with its level shifter
* MGB drives the cascode gate (out) from the booster gate; MLS is the shifter
* diode from the booster gate down to the protected node; MPL is the booster's
* current-source load and MPS the source of the shifter current, 5 to 1.
.subckt booster_n out gate node tail vbp vdd vss
XMGB out gate tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3 nf=1
XMLS gate gate node vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=4
XMPL out vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=5
XMPS gate vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1
.ends booster_n
