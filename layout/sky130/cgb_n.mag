magic
tech sky130A
magscale 1 2
timestamp 1798070400
<< checkpaint >>
rect -1260 -980 5066 5054
<< metal3 >>
rect 0 3766 3834 3882
rect 0 308 3722 3766
rect 3786 308 3834 3766
rect 0 0 3834 308
<< via3 >>
rect 3722 308 3786 3766
<< mimcap >>
rect 40 3714 3474 3754
rect 40 360 80 3714
rect 3434 360 3474 3714
rect 40 320 3474 360
<< mimcapcontact >>
rect 80 360 3434 3714
<< metal4 >>
rect 3706 3766 3802 3782
rect 79 3714 3435 3715
rect 79 360 80 3714
rect 3434 360 3435 3714
rect 79 359 3435 360
rect 80 200 3354 359
rect 3706 308 3722 3766
rect 3786 308 3802 3766
rect 3706 292 3802 308
rect 0 0 3834 200
<< labels >>
rlabel metal4 3534 100 3534 100 0 top
port 1 nsew
rlabel metal3 3734 100 3734 100 0 bottom
port 2 nsew
<< end >>
