magic
tech sky130A
magscale 1 2
timestamp 1798070400
<< checkpaint >>
rect -1260 -1260 5832 5540
<< metal3 >>
rect 0 4252 4572 4280
rect 0 28 4488 4252
rect 4552 28 4572 4252
rect 0 0 4572 28
<< via3 >>
rect 4488 28 4552 4252
<< mimcap >>
rect 40 4200 4240 4240
rect 40 80 80 4200
rect 4200 80 4240 4200
rect 40 40 4240 80
<< mimcapcontact >>
rect 80 80 4200 4200
<< metal4 >>
rect 4472 4252 4568 4268
rect 79 4200 4201 4201
rect 79 80 80 4200
rect 4200 80 4201 4200
rect 79 79 4201 80
rect 4472 28 4488 4252
rect 4552 28 4568 4252
rect 4472 12 4568 28
<< labels >>
rlabel metal4 2100 2100 2140 2140 0 top
port 1 nsew
rlabel metal4 4490 2100 4550 2140 0 bot
port 2 nsew
<< end >>
