magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 0 100 100
<< labels >>
flabel metal1 s 50 50 50 50 0 FreeSans 80 0 0 0 top
port 1 nsew
<< end >>
