magic
tech sky130A
magscale 1 2
timestamp 1798070400
<< checkpaint >>
rect -1260 -980 5602 5590
<< metal3 >>
rect 0 4302 4370 4418
rect 0 308 4258 4302
rect 4322 308 4370 4302
rect 0 0 4370 308
<< via3 >>
rect 4258 308 4322 4302
<< mimcap >>
rect 40 4250 4010 4290
rect 40 360 80 4250
rect 3970 360 4010 4250
rect 40 320 4010 360
<< mimcapcontact >>
rect 80 360 3970 4250
<< metal4 >>
rect 4242 4302 4338 4318
rect 79 4250 3971 4251
rect 79 360 80 4250
rect 3970 360 3971 4250
rect 79 359 3971 360
rect 80 200 3890 359
rect 4242 308 4258 4302
rect 4322 308 4338 4302
rect 4242 292 4338 308
rect 0 0 4370 200
<< labels >>
rlabel metal4 4070 100 4070 100 0 top
port 1 nsew
rlabel metal3 4270 100 4270 100 0 bottom
port 2 nsew
<< end >>
