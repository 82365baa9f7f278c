magic
tech sky130A
magscale 1 2
timestamp 1798070400
<< checkpaint >>
rect -1260 -980 4632 4620
<< metal3 >>
rect 0 3332 3400 3448
rect 0 308 3288 3332
rect 3352 308 3400 3332
rect 0 0 3400 308
<< via3 >>
rect 3288 308 3352 3332
<< mimcap >>
rect 40 3280 3040 3320
rect 40 360 80 3280
rect 3000 360 3040 3280
rect 40 320 3040 360
<< mimcapcontact >>
rect 80 360 3000 3280
<< metal4 >>
rect 3272 3332 3368 3348
rect 79 3280 3001 3281
rect 79 360 80 3280
rect 3000 360 3001 3280
rect 79 359 3001 360
rect 80 200 2920 359
rect 3272 308 3288 3332
rect 3352 308 3368 3332
rect 3272 292 3368 308
rect 0 0 3400 200
<< labels >>
rlabel metal4 3100 100 3100 100 0 top
port 1 nsew
rlabel metal3 3300 100 3300 100 0 bottom
port 2 nsew
<< end >>
