magic
tech sky130A
magscale 1 2
timestamp 1798149839
<< checkpaint >>
rect -1260 4174 3550 4182
rect 11190 4174 16000 4182
rect -1260 -1260 16000 4174
rect 4249 -2860 10491 -1260
<< mvnmos >>
rect 2548 1826 3048 2826
rect 3106 1826 3606 2826
rect 3664 1826 4164 2826
rect 4222 1826 4722 2826
rect 5038 1826 5538 2826
rect 5596 1826 6096 2826
rect 6154 1826 6654 2826
rect 6712 1826 7212 2826
rect 7528 1826 8028 2826
rect 8086 1826 8586 2826
rect 8644 1826 9144 2826
rect 9202 1826 9702 2826
rect 10018 1826 10518 2826
rect 10576 1826 11076 2826
rect 11134 1826 11634 2826
rect 11692 1826 12192 2826
rect 2548 26 3048 1026
rect 3106 26 3606 1026
rect 3664 26 4164 1026
rect 4222 26 4722 1026
rect 5038 26 5538 1026
rect 5596 26 6096 1026
rect 6154 26 6654 1026
rect 6712 26 7212 1026
rect 7528 26 8028 1026
rect 8086 26 8586 1026
rect 8644 26 9144 1026
rect 9202 26 9702 1026
rect 10018 26 10518 1026
rect 10576 26 11076 1026
rect 11134 26 11634 1026
rect 11692 26 12192 1026
rect 5567 -1574 5967 -574
rect 6025 -1574 6425 -574
rect 6483 -1574 6883 -574
rect 6941 -1574 7341 -574
rect 7399 -1574 7799 -574
rect 7857 -1574 8257 -574
rect 8315 -1574 8715 -574
rect 8773 -1574 9173 -574
<< mvndiff >>
rect 2490 2814 2548 2826
rect 2490 1838 2502 2814
rect 2536 1838 2548 2814
rect 2490 1826 2548 1838
rect 3048 2814 3106 2826
rect 3048 1838 3060 2814
rect 3094 1838 3106 2814
rect 3048 1826 3106 1838
rect 3606 2814 3664 2826
rect 3606 1838 3618 2814
rect 3652 1838 3664 2814
rect 3606 1826 3664 1838
rect 4164 2814 4222 2826
rect 4164 1838 4176 2814
rect 4210 1838 4222 2814
rect 4164 1826 4222 1838
rect 4722 2814 4780 2826
rect 4722 1838 4734 2814
rect 4768 1838 4780 2814
rect 4722 1826 4780 1838
rect 4980 2814 5038 2826
rect 4980 1838 4992 2814
rect 5026 1838 5038 2814
rect 4980 1826 5038 1838
rect 5538 2814 5596 2826
rect 5538 1838 5550 2814
rect 5584 1838 5596 2814
rect 5538 1826 5596 1838
rect 6096 2814 6154 2826
rect 6096 1838 6108 2814
rect 6142 1838 6154 2814
rect 6096 1826 6154 1838
rect 6654 2814 6712 2826
rect 6654 1838 6666 2814
rect 6700 1838 6712 2814
rect 6654 1826 6712 1838
rect 7212 2814 7270 2826
rect 7212 1838 7224 2814
rect 7258 1838 7270 2814
rect 7212 1826 7270 1838
rect 7470 2814 7528 2826
rect 7470 1838 7482 2814
rect 7516 1838 7528 2814
rect 7470 1826 7528 1838
rect 8028 2814 8086 2826
rect 8028 1838 8040 2814
rect 8074 1838 8086 2814
rect 8028 1826 8086 1838
rect 8586 2814 8644 2826
rect 8586 1838 8598 2814
rect 8632 1838 8644 2814
rect 8586 1826 8644 1838
rect 9144 2814 9202 2826
rect 9144 1838 9156 2814
rect 9190 1838 9202 2814
rect 9144 1826 9202 1838
rect 9702 2814 9760 2826
rect 9702 1838 9714 2814
rect 9748 1838 9760 2814
rect 9702 1826 9760 1838
rect 9960 2814 10018 2826
rect 9960 1838 9972 2814
rect 10006 1838 10018 2814
rect 9960 1826 10018 1838
rect 10518 2814 10576 2826
rect 10518 1838 10530 2814
rect 10564 1838 10576 2814
rect 10518 1826 10576 1838
rect 11076 2814 11134 2826
rect 11076 1838 11088 2814
rect 11122 1838 11134 2814
rect 11076 1826 11134 1838
rect 11634 2814 11692 2826
rect 11634 1838 11646 2814
rect 11680 1838 11692 2814
rect 11634 1826 11692 1838
rect 12192 2814 12250 2826
rect 12192 1838 12204 2814
rect 12238 1838 12250 2814
rect 12192 1826 12250 1838
rect 2490 1014 2548 1026
rect 2490 38 2502 1014
rect 2536 38 2548 1014
rect 2490 26 2548 38
rect 3048 1014 3106 1026
rect 3048 38 3060 1014
rect 3094 38 3106 1014
rect 3048 26 3106 38
rect 3606 1014 3664 1026
rect 3606 38 3618 1014
rect 3652 38 3664 1014
rect 3606 26 3664 38
rect 4164 1014 4222 1026
rect 4164 38 4176 1014
rect 4210 38 4222 1014
rect 4164 26 4222 38
rect 4722 1014 4780 1026
rect 4722 38 4734 1014
rect 4768 38 4780 1014
rect 4722 26 4780 38
rect 4980 1014 5038 1026
rect 4980 38 4992 1014
rect 5026 38 5038 1014
rect 4980 26 5038 38
rect 5538 1014 5596 1026
rect 5538 38 5550 1014
rect 5584 38 5596 1014
rect 5538 26 5596 38
rect 6096 1014 6154 1026
rect 6096 38 6108 1014
rect 6142 38 6154 1014
rect 6096 26 6154 38
rect 6654 1014 6712 1026
rect 6654 38 6666 1014
rect 6700 38 6712 1014
rect 6654 26 6712 38
rect 7212 1014 7270 1026
rect 7212 38 7224 1014
rect 7258 38 7270 1014
rect 7212 26 7270 38
rect 7470 1014 7528 1026
rect 7470 38 7482 1014
rect 7516 38 7528 1014
rect 7470 26 7528 38
rect 8028 1014 8086 1026
rect 8028 38 8040 1014
rect 8074 38 8086 1014
rect 8028 26 8086 38
rect 8586 1014 8644 1026
rect 8586 38 8598 1014
rect 8632 38 8644 1014
rect 8586 26 8644 38
rect 9144 1014 9202 1026
rect 9144 38 9156 1014
rect 9190 38 9202 1014
rect 9144 26 9202 38
rect 9702 1014 9760 1026
rect 9702 38 9714 1014
rect 9748 38 9760 1014
rect 9702 26 9760 38
rect 9960 1014 10018 1026
rect 9960 38 9972 1014
rect 10006 38 10018 1014
rect 9960 26 10018 38
rect 10518 1014 10576 1026
rect 10518 38 10530 1014
rect 10564 38 10576 1014
rect 10518 26 10576 38
rect 11076 1014 11134 1026
rect 11076 38 11088 1014
rect 11122 38 11134 1014
rect 11076 26 11134 38
rect 11634 1014 11692 1026
rect 11634 38 11646 1014
rect 11680 38 11692 1014
rect 11634 26 11692 38
rect 12192 1014 12250 1026
rect 12192 38 12204 1014
rect 12238 38 12250 1014
rect 12192 26 12250 38
rect 5509 -586 5567 -574
rect 5509 -1562 5521 -586
rect 5555 -1562 5567 -586
rect 5509 -1574 5567 -1562
rect 5967 -586 6025 -574
rect 5967 -1562 5979 -586
rect 6013 -1562 6025 -586
rect 5967 -1574 6025 -1562
rect 6425 -586 6483 -574
rect 6425 -1562 6437 -586
rect 6471 -1562 6483 -586
rect 6425 -1574 6483 -1562
rect 6883 -586 6941 -574
rect 6883 -1562 6895 -586
rect 6929 -1562 6941 -586
rect 6883 -1574 6941 -1562
rect 7341 -586 7399 -574
rect 7341 -1562 7353 -586
rect 7387 -1562 7399 -586
rect 7341 -1574 7399 -1562
rect 7799 -586 7857 -574
rect 7799 -1562 7811 -586
rect 7845 -1562 7857 -586
rect 7799 -1574 7857 -1562
rect 8257 -586 8315 -574
rect 8257 -1562 8269 -586
rect 8303 -1562 8315 -586
rect 8257 -1574 8315 -1562
rect 8715 -586 8773 -574
rect 8715 -1562 8727 -586
rect 8761 -1562 8773 -586
rect 8715 -1574 8773 -1562
rect 9173 -586 9231 -574
rect 9173 -1562 9185 -586
rect 9219 -1562 9231 -586
rect 9173 -1574 9231 -1562
<< mvndiffc >>
rect 2502 1838 2536 2814
rect 3060 1838 3094 2814
rect 3618 1838 3652 2814
rect 4176 1838 4210 2814
rect 4734 1838 4768 2814
rect 4992 1838 5026 2814
rect 5550 1838 5584 2814
rect 6108 1838 6142 2814
rect 6666 1838 6700 2814
rect 7224 1838 7258 2814
rect 7482 1838 7516 2814
rect 8040 1838 8074 2814
rect 8598 1838 8632 2814
rect 9156 1838 9190 2814
rect 9714 1838 9748 2814
rect 9972 1838 10006 2814
rect 10530 1838 10564 2814
rect 11088 1838 11122 2814
rect 11646 1838 11680 2814
rect 12204 1838 12238 2814
rect 2502 38 2536 1014
rect 3060 38 3094 1014
rect 3618 38 3652 1014
rect 4176 38 4210 1014
rect 4734 38 4768 1014
rect 4992 38 5026 1014
rect 5550 38 5584 1014
rect 6108 38 6142 1014
rect 6666 38 6700 1014
rect 7224 38 7258 1014
rect 7482 38 7516 1014
rect 8040 38 8074 1014
rect 8598 38 8632 1014
rect 9156 38 9190 1014
rect 9714 38 9748 1014
rect 9972 38 10006 1014
rect 10530 38 10564 1014
rect 11088 38 11122 1014
rect 11646 38 11680 1014
rect 12204 38 12238 1014
rect 5521 -1562 5555 -586
rect 5979 -1562 6013 -586
rect 6437 -1562 6471 -586
rect 6895 -1562 6929 -586
rect 7353 -1562 7387 -586
rect 7811 -1562 7845 -586
rect 8269 -1562 8303 -586
rect 8727 -1562 8761 -586
rect 9185 -1562 9219 -586
<< mvpsubdiff >>
rect -1100 3524 15540 3640
rect -1100 -1984 -984 3524
rect -950 3440 15390 3490
rect -950 -1900 -900 3440
rect 15340 -1900 15390 3440
rect -950 -1950 15390 -1900
rect 15424 -1984 15540 3524
rect -1100 -2100 15540 -1984
<< mvpsubdiffcont >>
rect -984 3490 15424 3524
rect -984 -1950 -950 3490
rect 15390 -1950 15424 3490
rect -984 -1984 15424 -1950
<< poly >>
rect 2548 2898 3048 2914
rect 2548 2864 2564 2898
rect 3032 2864 3048 2898
rect 2548 2826 3048 2864
rect 3106 2898 3606 2914
rect 3106 2864 3122 2898
rect 3590 2864 3606 2898
rect 3106 2826 3606 2864
rect 3664 2898 4164 2914
rect 3664 2864 3680 2898
rect 4148 2864 4164 2898
rect 3664 2826 4164 2864
rect 4222 2898 4722 2914
rect 4222 2864 4238 2898
rect 4706 2864 4722 2898
rect 4222 2826 4722 2864
rect 5038 2898 5538 2914
rect 5038 2864 5054 2898
rect 5522 2864 5538 2898
rect 5038 2826 5538 2864
rect 5596 2898 6096 2914
rect 5596 2864 5612 2898
rect 6080 2864 6096 2898
rect 5596 2826 6096 2864
rect 6154 2898 6654 2914
rect 6154 2864 6170 2898
rect 6638 2864 6654 2898
rect 6154 2826 6654 2864
rect 6712 2898 7212 2914
rect 6712 2864 6728 2898
rect 7196 2864 7212 2898
rect 6712 2826 7212 2864
rect 7528 2898 8028 2914
rect 7528 2864 7544 2898
rect 8012 2864 8028 2898
rect 7528 2826 8028 2864
rect 8086 2898 8586 2914
rect 8086 2864 8102 2898
rect 8570 2864 8586 2898
rect 8086 2826 8586 2864
rect 8644 2898 9144 2914
rect 8644 2864 8660 2898
rect 9128 2864 9144 2898
rect 8644 2826 9144 2864
rect 9202 2898 9702 2914
rect 9202 2864 9218 2898
rect 9686 2864 9702 2898
rect 9202 2826 9702 2864
rect 10018 2898 10518 2914
rect 10018 2864 10034 2898
rect 10502 2864 10518 2898
rect 10018 2826 10518 2864
rect 10576 2898 11076 2914
rect 10576 2864 10592 2898
rect 11060 2864 11076 2898
rect 10576 2826 11076 2864
rect 11134 2898 11634 2914
rect 11134 2864 11150 2898
rect 11618 2864 11634 2898
rect 11134 2826 11634 2864
rect 11692 2898 12192 2914
rect 11692 2864 11708 2898
rect 12176 2864 12192 2898
rect 11692 2826 12192 2864
rect 2548 1800 3048 1826
rect 3106 1800 3606 1826
rect 3664 1800 4164 1826
rect 4222 1800 4722 1826
rect 5038 1800 5538 1826
rect 5596 1800 6096 1826
rect 6154 1800 6654 1826
rect 6712 1800 7212 1826
rect 7528 1800 8028 1826
rect 8086 1800 8586 1826
rect 8644 1800 9144 1826
rect 9202 1800 9702 1826
rect 10018 1800 10518 1826
rect 10576 1800 11076 1826
rect 11134 1800 11634 1826
rect 11692 1800 12192 1826
rect 2548 1098 3048 1114
rect 2548 1064 2564 1098
rect 3032 1064 3048 1098
rect 2548 1026 3048 1064
rect 3106 1098 3606 1114
rect 3106 1064 3122 1098
rect 3590 1064 3606 1098
rect 3106 1026 3606 1064
rect 3664 1098 4164 1114
rect 3664 1064 3680 1098
rect 4148 1064 4164 1098
rect 3664 1026 4164 1064
rect 4222 1098 4722 1114
rect 4222 1064 4238 1098
rect 4706 1064 4722 1098
rect 4222 1026 4722 1064
rect 5038 1098 5538 1114
rect 5038 1064 5054 1098
rect 5522 1064 5538 1098
rect 5038 1026 5538 1064
rect 5596 1098 6096 1114
rect 5596 1064 5612 1098
rect 6080 1064 6096 1098
rect 5596 1026 6096 1064
rect 6154 1098 6654 1114
rect 6154 1064 6170 1098
rect 6638 1064 6654 1098
rect 6154 1026 6654 1064
rect 6712 1098 7212 1114
rect 6712 1064 6728 1098
rect 7196 1064 7212 1098
rect 6712 1026 7212 1064
rect 7528 1098 8028 1114
rect 7528 1064 7544 1098
rect 8012 1064 8028 1098
rect 7528 1026 8028 1064
rect 8086 1098 8586 1114
rect 8086 1064 8102 1098
rect 8570 1064 8586 1098
rect 8086 1026 8586 1064
rect 8644 1098 9144 1114
rect 8644 1064 8660 1098
rect 9128 1064 9144 1098
rect 8644 1026 9144 1064
rect 9202 1098 9702 1114
rect 9202 1064 9218 1098
rect 9686 1064 9702 1098
rect 9202 1026 9702 1064
rect 10018 1098 10518 1114
rect 10018 1064 10034 1098
rect 10502 1064 10518 1098
rect 10018 1026 10518 1064
rect 10576 1098 11076 1114
rect 10576 1064 10592 1098
rect 11060 1064 11076 1098
rect 10576 1026 11076 1064
rect 11134 1098 11634 1114
rect 11134 1064 11150 1098
rect 11618 1064 11634 1098
rect 11134 1026 11634 1064
rect 11692 1098 12192 1114
rect 11692 1064 11708 1098
rect 12176 1064 12192 1098
rect 11692 1026 12192 1064
rect 2548 0 3048 26
rect 3106 0 3606 26
rect 3664 0 4164 26
rect 4222 0 4722 26
rect 5038 0 5538 26
rect 5596 0 6096 26
rect 6154 0 6654 26
rect 6712 0 7212 26
rect 7528 0 8028 26
rect 8086 0 8586 26
rect 8644 0 9144 26
rect 9202 0 9702 26
rect 10018 0 10518 26
rect 10576 0 11076 26
rect 11134 0 11634 26
rect 11692 0 12192 26
rect 5567 -502 5967 -486
rect 5567 -536 5583 -502
rect 5951 -536 5967 -502
rect 5567 -574 5967 -536
rect 6025 -502 6425 -486
rect 6025 -536 6041 -502
rect 6409 -536 6425 -502
rect 6025 -574 6425 -536
rect 6483 -502 6883 -486
rect 6483 -536 6499 -502
rect 6867 -536 6883 -502
rect 6483 -574 6883 -536
rect 6941 -502 7341 -486
rect 6941 -536 6957 -502
rect 7325 -536 7341 -502
rect 6941 -574 7341 -536
rect 7399 -502 7799 -486
rect 7399 -536 7415 -502
rect 7783 -536 7799 -502
rect 7399 -574 7799 -536
rect 7857 -502 8257 -486
rect 7857 -536 7873 -502
rect 8241 -536 8257 -502
rect 7857 -574 8257 -536
rect 8315 -502 8715 -486
rect 8315 -536 8331 -502
rect 8699 -536 8715 -502
rect 8315 -574 8715 -536
rect 8773 -502 9173 -486
rect 8773 -536 8789 -502
rect 9157 -536 9173 -502
rect 8773 -574 9173 -536
rect 5567 -1600 5967 -1574
rect 6025 -1600 6425 -1574
rect 6483 -1600 6883 -1574
rect 6941 -1600 7341 -1574
rect 7399 -1600 7799 -1574
rect 7857 -1600 8257 -1574
rect 8315 -1600 8715 -1574
rect 8773 -1600 9173 -1574
<< polycont >>
rect 2564 2864 3032 2898
rect 3122 2864 3590 2898
rect 3680 2864 4148 2898
rect 4238 2864 4706 2898
rect 5054 2864 5522 2898
rect 5612 2864 6080 2898
rect 6170 2864 6638 2898
rect 6728 2864 7196 2898
rect 7544 2864 8012 2898
rect 8102 2864 8570 2898
rect 8660 2864 9128 2898
rect 9218 2864 9686 2898
rect 10034 2864 10502 2898
rect 10592 2864 11060 2898
rect 11150 2864 11618 2898
rect 11708 2864 12176 2898
rect 2564 1064 3032 1098
rect 3122 1064 3590 1098
rect 3680 1064 4148 1098
rect 4238 1064 4706 1098
rect 5054 1064 5522 1098
rect 5612 1064 6080 1098
rect 6170 1064 6638 1098
rect 6728 1064 7196 1098
rect 7544 1064 8012 1098
rect 8102 1064 8570 1098
rect 8660 1064 9128 1098
rect 9218 1064 9686 1098
rect 10034 1064 10502 1098
rect 10592 1064 11060 1098
rect 11150 1064 11618 1098
rect 11708 1064 12176 1098
rect 5583 -536 5951 -502
rect 6041 -536 6409 -502
rect 6499 -536 6867 -502
rect 6957 -536 7325 -502
rect 7415 -536 7783 -502
rect 7873 -536 8241 -502
rect 8331 -536 8699 -502
rect 8789 -536 9157 -502
<< locali >>
rect -1080 3600 15520 3620
rect -1080 -2060 -1060 3600
rect -1026 3524 15466 3566
rect -1026 -1984 -984 3524
rect -950 3460 15390 3490
rect -950 -1920 -920 3460
rect 2548 2864 2564 2898
rect 3032 2864 3048 2898
rect 3106 2864 3122 2898
rect 3590 2864 3606 2898
rect 3664 2864 3680 2898
rect 4148 2864 4164 2898
rect 4222 2864 4238 2898
rect 4706 2864 4722 2898
rect 5038 2864 5054 2898
rect 5522 2864 5538 2898
rect 5596 2864 5612 2898
rect 6080 2864 6096 2898
rect 6154 2864 6170 2898
rect 6638 2864 6654 2898
rect 6712 2864 6728 2898
rect 7196 2864 7212 2898
rect 7528 2864 7544 2898
rect 8012 2864 8028 2898
rect 8086 2864 8102 2898
rect 8570 2864 8586 2898
rect 8644 2864 8660 2898
rect 9128 2864 9144 2898
rect 9202 2864 9218 2898
rect 9686 2864 9702 2898
rect 10018 2864 10034 2898
rect 10502 2864 10518 2898
rect 10576 2864 10592 2898
rect 11060 2864 11076 2898
rect 11134 2864 11150 2898
rect 11618 2864 11634 2898
rect 11692 2864 11708 2898
rect 12176 2864 12192 2898
rect 2502 2814 2536 2830
rect 2502 1822 2536 1838
rect 3060 2814 3094 2830
rect 3060 1822 3094 1838
rect 3618 2814 3652 2830
rect 3618 1822 3652 1838
rect 4176 2814 4210 2830
rect 4176 1822 4210 1838
rect 4734 2814 4768 2830
rect 4734 1822 4768 1838
rect 4992 2814 5026 2830
rect 4992 1822 5026 1838
rect 5550 2814 5584 2830
rect 5550 1822 5584 1838
rect 6108 2814 6142 2830
rect 6108 1822 6142 1838
rect 6666 2814 6700 2830
rect 6666 1822 6700 1838
rect 7224 2814 7258 2830
rect 7224 1822 7258 1838
rect 7482 2814 7516 2830
rect 7482 1822 7516 1838
rect 8040 2814 8074 2830
rect 8040 1822 8074 1838
rect 8598 2814 8632 2830
rect 8598 1822 8632 1838
rect 9156 2814 9190 2830
rect 9156 1822 9190 1838
rect 9714 2814 9748 2830
rect 9714 1822 9748 1838
rect 9972 2814 10006 2830
rect 9972 1822 10006 1838
rect 10530 2814 10564 2830
rect 10530 1822 10564 1838
rect 11088 2814 11122 2830
rect 11088 1822 11122 1838
rect 11646 2814 11680 2830
rect 11646 1822 11680 1838
rect 12204 2814 12238 2830
rect 12204 1822 12238 1838
rect 2548 1064 2564 1098
rect 3032 1064 3048 1098
rect 3106 1064 3122 1098
rect 3590 1064 3606 1098
rect 3664 1064 3680 1098
rect 4148 1064 4164 1098
rect 4222 1064 4238 1098
rect 4706 1064 4722 1098
rect 5038 1064 5054 1098
rect 5522 1064 5538 1098
rect 5596 1064 5612 1098
rect 6080 1064 6096 1098
rect 6154 1064 6170 1098
rect 6638 1064 6654 1098
rect 6712 1064 6728 1098
rect 7196 1064 7212 1098
rect 7528 1064 7544 1098
rect 8012 1064 8028 1098
rect 8086 1064 8102 1098
rect 8570 1064 8586 1098
rect 8644 1064 8660 1098
rect 9128 1064 9144 1098
rect 9202 1064 9218 1098
rect 9686 1064 9702 1098
rect 10018 1064 10034 1098
rect 10502 1064 10518 1098
rect 10576 1064 10592 1098
rect 11060 1064 11076 1098
rect 11134 1064 11150 1098
rect 11618 1064 11634 1098
rect 11692 1064 11708 1098
rect 12176 1064 12192 1098
rect 2502 1014 2536 1030
rect 2502 22 2536 38
rect 3060 1014 3094 1030
rect 3060 22 3094 38
rect 3618 1014 3652 1030
rect 3618 22 3652 38
rect 4176 1014 4210 1030
rect 4176 22 4210 38
rect 4734 1014 4768 1030
rect 4734 22 4768 38
rect 4992 1014 5026 1030
rect 4992 22 5026 38
rect 5550 1014 5584 1030
rect 5550 22 5584 38
rect 6108 1014 6142 1030
rect 6108 22 6142 38
rect 6666 1014 6700 1030
rect 6666 22 6700 38
rect 7224 1014 7258 1030
rect 7224 22 7258 38
rect 7482 1014 7516 1030
rect 7482 22 7516 38
rect 8040 1014 8074 1030
rect 8040 22 8074 38
rect 8598 1014 8632 1030
rect 8598 22 8632 38
rect 9156 1014 9190 1030
rect 9156 22 9190 38
rect 9714 1014 9748 1030
rect 9714 22 9748 38
rect 9972 1014 10006 1030
rect 9972 22 10006 38
rect 10530 1014 10564 1030
rect 10530 22 10564 38
rect 11088 1014 11122 1030
rect 11088 22 11122 38
rect 11646 1014 11680 1030
rect 11646 22 11680 38
rect 12204 1014 12238 1030
rect 12204 22 12238 38
rect 5567 -536 5583 -502
rect 5951 -536 5967 -502
rect 6025 -536 6041 -502
rect 6409 -536 6425 -502
rect 6483 -536 6499 -502
rect 6867 -536 6883 -502
rect 6941 -536 6957 -502
rect 7325 -536 7341 -502
rect 7399 -536 7415 -502
rect 7783 -536 7799 -502
rect 7857 -536 7873 -502
rect 8241 -536 8257 -502
rect 8315 -536 8331 -502
rect 8699 -536 8715 -502
rect 8773 -536 8789 -502
rect 9157 -536 9173 -502
rect 5521 -586 5555 -570
rect 5521 -1578 5555 -1562
rect 5979 -586 6013 -570
rect 5979 -1578 6013 -1562
rect 6437 -586 6471 -570
rect 6437 -1578 6471 -1562
rect 6895 -586 6929 -570
rect 6895 -1578 6929 -1562
rect 7353 -586 7387 -570
rect 7353 -1578 7387 -1562
rect 7811 -586 7845 -570
rect 7811 -1578 7845 -1562
rect 8269 -586 8303 -570
rect 8269 -1578 8303 -1562
rect 8727 -586 8761 -570
rect 8727 -1578 8761 -1562
rect 9185 -586 9219 -570
rect 9185 -1578 9219 -1562
rect 15360 -1920 15390 3460
rect -950 -1950 15390 -1920
rect 15424 -1984 15466 3524
rect -1026 -2026 15466 -1984
rect 15500 -2060 15520 3600
rect -1080 -2080 15520 -2060
<< viali >>
rect -1060 3566 15500 3600
rect -1060 -2026 -1026 3566
rect 2564 2864 3032 2898
rect 3122 2864 3590 2898
rect 3680 2864 4148 2898
rect 4238 2864 4706 2898
rect 5054 2864 5522 2898
rect 5612 2864 6080 2898
rect 6170 2864 6638 2898
rect 6728 2864 7196 2898
rect 7544 2864 8012 2898
rect 8102 2864 8570 2898
rect 8660 2864 9128 2898
rect 9218 2864 9686 2898
rect 10034 2864 10502 2898
rect 10592 2864 11060 2898
rect 11150 2864 11618 2898
rect 11708 2864 12176 2898
rect 2502 1838 2536 2814
rect 3060 1838 3094 2814
rect 3618 1838 3652 2814
rect 4176 1838 4210 2814
rect 4734 1838 4768 2814
rect 4992 1838 5026 2814
rect 5550 1838 5584 2814
rect 6108 1838 6142 2814
rect 6666 1838 6700 2814
rect 7224 1838 7258 2814
rect 7482 1838 7516 2814
rect 8040 1838 8074 2814
rect 8598 1838 8632 2814
rect 9156 1838 9190 2814
rect 9714 1838 9748 2814
rect 9972 1838 10006 2814
rect 10530 1838 10564 2814
rect 11088 1838 11122 2814
rect 11646 1838 11680 2814
rect 12204 1838 12238 2814
rect 2564 1064 3032 1098
rect 3122 1064 3590 1098
rect 3680 1064 4148 1098
rect 4238 1064 4706 1098
rect 5054 1064 5522 1098
rect 5612 1064 6080 1098
rect 6170 1064 6638 1098
rect 6728 1064 7196 1098
rect 7544 1064 8012 1098
rect 8102 1064 8570 1098
rect 8660 1064 9128 1098
rect 9218 1064 9686 1098
rect 10034 1064 10502 1098
rect 10592 1064 11060 1098
rect 11150 1064 11618 1098
rect 11708 1064 12176 1098
rect 2502 38 2536 1014
rect 3060 38 3094 1014
rect 3618 38 3652 1014
rect 4176 38 4210 1014
rect 4734 38 4768 1014
rect 4992 38 5026 1014
rect 5550 38 5584 1014
rect 6108 38 6142 1014
rect 6666 38 6700 1014
rect 7224 38 7258 1014
rect 7482 38 7516 1014
rect 8040 38 8074 1014
rect 8598 38 8632 1014
rect 9156 38 9190 1014
rect 9714 38 9748 1014
rect 9972 38 10006 1014
rect 10530 38 10564 1014
rect 11088 38 11122 1014
rect 11646 38 11680 1014
rect 12204 38 12238 1014
rect 5583 -536 5951 -502
rect 6041 -536 6409 -502
rect 6499 -536 6867 -502
rect 6957 -536 7325 -502
rect 7415 -536 7783 -502
rect 7873 -536 8241 -502
rect 8331 -536 8699 -502
rect 8789 -536 9157 -502
rect 5521 -1562 5555 -586
rect 5979 -1562 6013 -586
rect 6437 -1562 6471 -586
rect 6895 -1562 6929 -586
rect 7353 -1562 7387 -586
rect 7811 -1562 7845 -586
rect 8269 -1562 8303 -586
rect 8727 -1562 8761 -586
rect 9185 -1562 9219 -586
rect 15466 -2026 15500 3566
rect -1060 -2060 15500 -2026
<< metal1 >>
rect -1080 3600 15520 3620
rect -1080 -2060 -1060 3600
rect -1026 3540 15466 3566
rect -1026 2780 -1000 3540
rect 3603 3316 3667 3322
rect 3603 3264 3609 3316
rect 3661 3264 3667 3316
rect 3603 2922 3667 3264
rect 11073 3316 11137 3322
rect 11073 3264 11079 3316
rect 11131 3264 11137 3316
rect 6093 3116 6157 3122
rect 6093 3064 6099 3116
rect 6151 3064 6157 3116
rect 6093 2922 6157 3064
rect 8583 3116 8647 3122
rect 8583 3064 8589 3116
rect 8641 3064 8647 3116
rect 8583 2922 8647 3064
rect 11073 2922 11137 3264
rect 2552 2898 4718 2922
rect 2552 2864 2564 2898
rect 3032 2864 3122 2898
rect 3590 2864 3680 2898
rect 4148 2864 4238 2898
rect 4706 2864 4718 2898
rect 2552 2858 4718 2864
rect 5042 2898 7208 2922
rect 5042 2864 5054 2898
rect 5522 2864 5612 2898
rect 6080 2864 6170 2898
rect 6638 2864 6728 2898
rect 7196 2864 7208 2898
rect 5042 2858 7208 2864
rect 7532 2898 9698 2922
rect 7532 2864 7544 2898
rect 8012 2864 8102 2898
rect 8570 2864 8660 2898
rect 9128 2864 9218 2898
rect 9686 2864 9698 2898
rect 7532 2858 9698 2864
rect 10022 2898 12188 2922
rect 10022 2864 10034 2898
rect 10502 2864 10592 2898
rect 11060 2864 11150 2898
rect 11618 2864 11708 2898
rect 12176 2864 12188 2898
rect 10022 2858 12188 2864
rect 2496 2814 2542 2826
rect -1026 2700 52 2780
rect -1026 980 -1000 2700
rect 2496 2002 2502 2814
rect 2487 1996 2502 2002
rect 2536 2002 2542 2814
rect 3054 2814 3100 2826
rect 3054 2602 3060 2814
rect 3045 2596 3060 2602
rect 3094 2602 3100 2814
rect 3612 2814 3658 2826
rect 3094 2596 3109 2602
rect 3045 2544 3051 2596
rect 3103 2544 3109 2596
rect 3045 2538 3060 2544
rect 2536 1996 2551 2002
rect 2487 1944 2493 1996
rect 2545 1944 2551 1996
rect 2487 1938 2502 1944
rect 2496 1838 2502 1938
rect 2536 1938 2551 1944
rect 2536 1838 2542 1938
rect 2496 1826 2542 1838
rect 3054 1838 3060 2538
rect 3094 2538 3109 2544
rect 3094 1838 3100 2538
rect 3612 2002 3618 2814
rect 3603 1996 3618 2002
rect 3652 2002 3658 2814
rect 4170 2814 4216 2826
rect 4170 2602 4176 2814
rect 4161 2596 4176 2602
rect 4210 2602 4216 2814
rect 4728 2814 4774 2826
rect 4210 2596 4225 2602
rect 4161 2544 4167 2596
rect 4219 2544 4225 2596
rect 4161 2538 4176 2544
rect 3652 1996 3667 2002
rect 3603 1944 3609 1996
rect 3661 1944 3667 1996
rect 3603 1938 3618 1944
rect 3054 1826 3100 1838
rect 3612 1838 3618 1938
rect 3652 1938 3667 1944
rect 3652 1838 3658 1938
rect 3612 1826 3658 1838
rect 4170 1838 4176 2538
rect 4210 2538 4225 2544
rect 4210 1838 4216 2538
rect 4728 2002 4734 2814
rect 4719 1996 4734 2002
rect 4768 2002 4774 2814
rect 4986 2814 5032 2826
rect 4986 2002 4992 2814
rect 4768 1996 4783 2002
rect 4719 1944 4725 1996
rect 4777 1944 4783 1996
rect 4719 1938 4734 1944
rect 4170 1826 4216 1838
rect 4728 1838 4734 1938
rect 4768 1938 4783 1944
rect 4977 1996 4992 2002
rect 5026 2002 5032 2814
rect 5544 2814 5590 2826
rect 5544 2302 5550 2814
rect 5535 2296 5550 2302
rect 5584 2302 5590 2814
rect 6102 2814 6148 2826
rect 5584 2296 5599 2302
rect 5535 2244 5541 2296
rect 5593 2244 5599 2296
rect 5535 2238 5550 2244
rect 5026 1996 5041 2002
rect 4977 1944 4983 1996
rect 5035 1944 5041 1996
rect 4977 1938 4992 1944
rect 4768 1838 4774 1938
rect 4728 1826 4774 1838
rect 4986 1838 4992 1938
rect 5026 1938 5041 1944
rect 5026 1838 5032 1938
rect 4986 1826 5032 1838
rect 5544 1838 5550 2238
rect 5584 2238 5599 2244
rect 5584 1838 5590 2238
rect 6102 2002 6108 2814
rect 6093 1996 6108 2002
rect 6142 2002 6148 2814
rect 6660 2814 6706 2826
rect 6660 2302 6666 2814
rect 6651 2296 6666 2302
rect 6700 2302 6706 2814
rect 7218 2814 7264 2826
rect 6700 2296 6715 2302
rect 6651 2244 6657 2296
rect 6709 2244 6715 2296
rect 6651 2238 6666 2244
rect 6142 1996 6157 2002
rect 6093 1944 6099 1996
rect 6151 1944 6157 1996
rect 6093 1938 6108 1944
rect 5544 1826 5590 1838
rect 6102 1838 6108 1938
rect 6142 1938 6157 1944
rect 6142 1838 6148 1938
rect 6102 1826 6148 1838
rect 6660 1838 6666 2238
rect 6700 2238 6715 2244
rect 6700 1838 6706 2238
rect 7218 2002 7224 2814
rect 7209 1996 7224 2002
rect 7258 2002 7264 2814
rect 7476 2814 7522 2826
rect 7476 2002 7482 2814
rect 7258 1996 7273 2002
rect 7209 1944 7215 1996
rect 7267 1944 7273 1996
rect 7209 1938 7224 1944
rect 6660 1826 6706 1838
rect 7218 1838 7224 1938
rect 7258 1938 7273 1944
rect 7467 1996 7482 2002
rect 7516 2002 7522 2814
rect 8034 2814 8080 2826
rect 8034 2302 8040 2814
rect 8025 2296 8040 2302
rect 8074 2302 8080 2814
rect 8592 2814 8638 2826
rect 8074 2296 8089 2302
rect 8025 2244 8031 2296
rect 8083 2244 8089 2296
rect 8025 2238 8040 2244
rect 7516 1996 7531 2002
rect 7467 1944 7473 1996
rect 7525 1944 7531 1996
rect 7467 1938 7482 1944
rect 7258 1838 7264 1938
rect 7218 1826 7264 1838
rect 7476 1838 7482 1938
rect 7516 1938 7531 1944
rect 7516 1838 7522 1938
rect 7476 1826 7522 1838
rect 8034 1838 8040 2238
rect 8074 2238 8089 2244
rect 8074 1838 8080 2238
rect 8592 2002 8598 2814
rect 8583 1996 8598 2002
rect 8632 2002 8638 2814
rect 9150 2814 9196 2826
rect 9150 2302 9156 2814
rect 9141 2296 9156 2302
rect 9190 2302 9196 2814
rect 9708 2814 9754 2826
rect 9190 2296 9205 2302
rect 9141 2244 9147 2296
rect 9199 2244 9205 2296
rect 9141 2238 9156 2244
rect 8632 1996 8647 2002
rect 8583 1944 8589 1996
rect 8641 1944 8647 1996
rect 8583 1938 8598 1944
rect 8034 1826 8080 1838
rect 8592 1838 8598 1938
rect 8632 1938 8647 1944
rect 8632 1838 8638 1938
rect 8592 1826 8638 1838
rect 9150 1838 9156 2238
rect 9190 2238 9205 2244
rect 9190 1838 9196 2238
rect 9708 2002 9714 2814
rect 9699 1996 9714 2002
rect 9748 2002 9754 2814
rect 9966 2814 10012 2826
rect 9966 2002 9972 2814
rect 9748 1996 9763 2002
rect 9699 1944 9705 1996
rect 9757 1944 9763 1996
rect 9699 1938 9714 1944
rect 9150 1826 9196 1838
rect 9708 1838 9714 1938
rect 9748 1938 9763 1944
rect 9957 1996 9972 2002
rect 10006 2002 10012 2814
rect 10524 2814 10570 2826
rect 10524 2602 10530 2814
rect 10515 2596 10530 2602
rect 10564 2602 10570 2814
rect 11082 2814 11128 2826
rect 10564 2596 10579 2602
rect 10515 2544 10521 2596
rect 10573 2544 10579 2596
rect 10515 2538 10530 2544
rect 10006 1996 10021 2002
rect 9957 1944 9963 1996
rect 10015 1944 10021 1996
rect 9957 1938 9972 1944
rect 9748 1838 9754 1938
rect 9708 1826 9754 1838
rect 9966 1838 9972 1938
rect 10006 1938 10021 1944
rect 10006 1838 10012 1938
rect 9966 1826 10012 1838
rect 10524 1838 10530 2538
rect 10564 2538 10579 2544
rect 10564 1838 10570 2538
rect 11082 2002 11088 2814
rect 11073 1996 11088 2002
rect 11122 2002 11128 2814
rect 11640 2814 11686 2826
rect 11640 2602 11646 2814
rect 11631 2596 11646 2602
rect 11680 2602 11686 2814
rect 12198 2814 12244 2826
rect 11680 2596 11695 2602
rect 11631 2544 11637 2596
rect 11689 2544 11695 2596
rect 11631 2538 11646 2544
rect 11122 1996 11137 2002
rect 11073 1944 11079 1996
rect 11131 1944 11137 1996
rect 11073 1938 11088 1944
rect 10524 1826 10570 1838
rect 11082 1838 11088 1938
rect 11122 1938 11137 1944
rect 11122 1838 11128 1938
rect 11082 1826 11128 1838
rect 11640 1838 11646 2538
rect 11680 2538 11695 2544
rect 11680 1838 11686 2538
rect 12198 2002 12204 2814
rect 12189 1996 12204 2002
rect 12238 2002 12244 2814
rect 15440 2780 15466 3540
rect 14688 2700 15466 2780
rect 12238 1996 12253 2002
rect 12189 1944 12195 1996
rect 12247 1944 12253 1996
rect 12189 1938 12204 1944
rect 11640 1826 11686 1838
rect 12198 1838 12204 1938
rect 12238 1938 12253 1944
rect 12238 1838 12244 1938
rect 12198 1826 12244 1838
rect 6093 1516 6157 1522
rect 6093 1464 6099 1516
rect 6151 1464 6157 1516
rect 3603 1316 3667 1322
rect 3603 1264 3609 1316
rect 3661 1264 3667 1316
rect 3603 1122 3667 1264
rect 6093 1122 6157 1464
rect 8583 1516 8647 1522
rect 8583 1464 8589 1516
rect 8641 1464 8647 1516
rect 8583 1122 8647 1464
rect 11073 1316 11137 1322
rect 11073 1264 11079 1316
rect 11131 1264 11137 1316
rect 11073 1122 11137 1264
rect 2552 1098 4718 1122
rect 2552 1064 2564 1098
rect 3032 1064 3122 1098
rect 3590 1064 3680 1098
rect 4148 1064 4238 1098
rect 4706 1064 4718 1098
rect 2552 1058 4718 1064
rect 5042 1098 7208 1122
rect 5042 1064 5054 1098
rect 5522 1064 5612 1098
rect 6080 1064 6170 1098
rect 6638 1064 6728 1098
rect 7196 1064 7208 1098
rect 5042 1058 7208 1064
rect 7532 1098 9698 1122
rect 7532 1064 7544 1098
rect 8012 1064 8102 1098
rect 8570 1064 8660 1098
rect 9128 1064 9218 1098
rect 9686 1064 9698 1098
rect 7532 1058 9698 1064
rect 10022 1098 12188 1122
rect 10022 1064 10034 1098
rect 10502 1064 10592 1098
rect 11060 1064 11150 1098
rect 11618 1064 11708 1098
rect 12176 1064 12188 1098
rect 10022 1058 12188 1064
rect 2496 1014 2542 1026
rect -1026 900 52 980
rect -1026 -2000 -1000 900
rect 2496 202 2502 1014
rect 2487 196 2502 202
rect 2536 202 2542 1014
rect 3054 1014 3100 1026
rect 3054 502 3060 1014
rect 3045 496 3060 502
rect 3094 502 3100 1014
rect 3612 1014 3658 1026
rect 3094 496 3109 502
rect 3045 444 3051 496
rect 3103 444 3109 496
rect 3045 438 3060 444
rect 2536 196 2551 202
rect 2487 144 2493 196
rect 2545 144 2551 196
rect 2487 138 2502 144
rect 2496 38 2502 138
rect 2536 138 2551 144
rect 2536 38 2542 138
rect 2496 26 2542 38
rect 3054 38 3060 438
rect 3094 438 3109 444
rect 3094 38 3100 438
rect 3612 202 3618 1014
rect 3603 196 3618 202
rect 3652 202 3658 1014
rect 4170 1014 4216 1026
rect 4170 502 4176 1014
rect 4161 496 4176 502
rect 4210 502 4216 1014
rect 4728 1014 4774 1026
rect 4210 496 4225 502
rect 4161 444 4167 496
rect 4219 444 4225 496
rect 4161 438 4176 444
rect 3652 196 3667 202
rect 3603 144 3609 196
rect 3661 144 3667 196
rect 3603 138 3618 144
rect 3054 26 3100 38
rect 3612 38 3618 138
rect 3652 138 3667 144
rect 3652 38 3658 138
rect 3612 26 3658 38
rect 4170 38 4176 438
rect 4210 438 4225 444
rect 4210 38 4216 438
rect 4728 202 4734 1014
rect 4719 196 4734 202
rect 4768 202 4774 1014
rect 4986 1014 5032 1026
rect 4986 202 4992 1014
rect 4768 196 4783 202
rect 4719 144 4725 196
rect 4777 144 4783 196
rect 4719 138 4734 144
rect 4170 26 4216 38
rect 4728 38 4734 138
rect 4768 138 4783 144
rect 4977 196 4992 202
rect 5026 202 5032 1014
rect 5544 1014 5590 1026
rect 5544 802 5550 1014
rect 5535 796 5550 802
rect 5584 802 5590 1014
rect 6102 1014 6148 1026
rect 5584 796 5599 802
rect 5535 744 5541 796
rect 5593 744 5599 796
rect 5535 738 5550 744
rect 5026 196 5041 202
rect 4977 144 4983 196
rect 5035 144 5041 196
rect 4977 138 4992 144
rect 4768 38 4774 138
rect 4728 26 4774 38
rect 4986 38 4992 138
rect 5026 138 5041 144
rect 5026 38 5032 138
rect 4986 26 5032 38
rect 5544 38 5550 738
rect 5584 738 5599 744
rect 5584 38 5590 738
rect 6102 202 6108 1014
rect 6093 196 6108 202
rect 6142 202 6148 1014
rect 6660 1014 6706 1026
rect 6660 802 6666 1014
rect 6651 796 6666 802
rect 6700 802 6706 1014
rect 7218 1014 7264 1026
rect 6700 796 6715 802
rect 6651 744 6657 796
rect 6709 744 6715 796
rect 6651 738 6666 744
rect 6142 196 6157 202
rect 6093 144 6099 196
rect 6151 144 6157 196
rect 6093 138 6108 144
rect 5544 26 5590 38
rect 6102 38 6108 138
rect 6142 138 6157 144
rect 6142 38 6148 138
rect 6102 26 6148 38
rect 6660 38 6666 738
rect 6700 738 6715 744
rect 6700 38 6706 738
rect 7218 202 7224 1014
rect 7209 196 7224 202
rect 7258 202 7264 1014
rect 7476 1014 7522 1026
rect 7476 202 7482 1014
rect 7258 196 7273 202
rect 7209 144 7215 196
rect 7267 144 7273 196
rect 7209 138 7224 144
rect 6660 26 6706 38
rect 7218 38 7224 138
rect 7258 138 7273 144
rect 7467 196 7482 202
rect 7516 202 7522 1014
rect 8034 1014 8080 1026
rect 8034 802 8040 1014
rect 8025 796 8040 802
rect 8074 802 8080 1014
rect 8592 1014 8638 1026
rect 8074 796 8089 802
rect 8025 744 8031 796
rect 8083 744 8089 796
rect 8025 738 8040 744
rect 7516 196 7531 202
rect 7467 144 7473 196
rect 7525 144 7531 196
rect 7467 138 7482 144
rect 7258 38 7264 138
rect 7218 26 7264 38
rect 7476 38 7482 138
rect 7516 138 7531 144
rect 7516 38 7522 138
rect 7476 26 7522 38
rect 8034 38 8040 738
rect 8074 738 8089 744
rect 8074 38 8080 738
rect 8592 202 8598 1014
rect 8583 196 8598 202
rect 8632 202 8638 1014
rect 9150 1014 9196 1026
rect 9150 802 9156 1014
rect 9141 796 9156 802
rect 9190 802 9196 1014
rect 9708 1014 9754 1026
rect 9190 796 9205 802
rect 9141 744 9147 796
rect 9199 744 9205 796
rect 9141 738 9156 744
rect 8632 196 8647 202
rect 8583 144 8589 196
rect 8641 144 8647 196
rect 8583 138 8598 144
rect 8034 26 8080 38
rect 8592 38 8598 138
rect 8632 138 8647 144
rect 8632 38 8638 138
rect 8592 26 8638 38
rect 9150 38 9156 738
rect 9190 738 9205 744
rect 9190 38 9196 738
rect 9708 202 9714 1014
rect 9699 196 9714 202
rect 9748 202 9754 1014
rect 9966 1014 10012 1026
rect 9966 202 9972 1014
rect 9748 196 9763 202
rect 9699 144 9705 196
rect 9757 144 9763 196
rect 9699 138 9714 144
rect 9150 26 9196 38
rect 9708 38 9714 138
rect 9748 138 9763 144
rect 9957 196 9972 202
rect 10006 202 10012 1014
rect 10524 1014 10570 1026
rect 10524 502 10530 1014
rect 10515 496 10530 502
rect 10564 502 10570 1014
rect 11082 1014 11128 1026
rect 10564 496 10579 502
rect 10515 444 10521 496
rect 10573 444 10579 496
rect 10515 438 10530 444
rect 10006 196 10021 202
rect 9957 144 9963 196
rect 10015 144 10021 196
rect 9957 138 9972 144
rect 9748 38 9754 138
rect 9708 26 9754 38
rect 9966 38 9972 138
rect 10006 138 10021 144
rect 10006 38 10012 138
rect 9966 26 10012 38
rect 10524 38 10530 438
rect 10564 438 10579 444
rect 10564 38 10570 438
rect 11082 202 11088 1014
rect 11073 196 11088 202
rect 11122 202 11128 1014
rect 11640 1014 11686 1026
rect 11640 502 11646 1014
rect 11631 496 11646 502
rect 11680 502 11686 1014
rect 12198 1014 12244 1026
rect 11680 496 11695 502
rect 11631 444 11637 496
rect 11689 444 11695 496
rect 11631 438 11646 444
rect 11122 196 11137 202
rect 11073 144 11079 196
rect 11131 144 11137 196
rect 11073 138 11088 144
rect 10524 26 10570 38
rect 11082 38 11088 138
rect 11122 138 11137 144
rect 11122 38 11128 138
rect 11082 26 11128 38
rect 11640 38 11646 438
rect 11680 438 11695 444
rect 11680 38 11686 438
rect 12198 202 12204 1014
rect 12189 196 12204 202
rect 12238 202 12244 1014
rect 15440 980 15466 2700
rect 14688 900 15466 980
rect 12238 196 12253 202
rect 12189 144 12195 196
rect 12247 144 12253 196
rect 12189 138 12204 144
rect 11640 26 11686 38
rect 12198 38 12204 138
rect 12238 138 12253 144
rect 12238 38 12244 138
rect 12198 26 12244 38
rect 5571 -484 9169 -478
rect 5571 -502 5683 -484
rect 5735 -502 9169 -484
rect 5571 -536 5583 -502
rect 5951 -536 6041 -502
rect 6409 -536 6499 -502
rect 6867 -536 6957 -502
rect 7325 -536 7415 -502
rect 7783 -536 7873 -502
rect 8241 -536 8331 -502
rect 8699 -536 8789 -502
rect 9157 -536 9169 -502
rect 5571 -542 9169 -536
rect 5515 -586 5561 -574
rect 5515 -1562 5521 -586
rect 5555 -1562 5561 -586
rect 5973 -586 6019 -574
rect 5973 -1068 5979 -586
rect 5964 -1074 5979 -1068
rect 6013 -1068 6019 -586
rect 6431 -586 6477 -574
rect 6013 -1074 6028 -1068
rect 5964 -1126 5970 -1074
rect 6022 -1126 6028 -1074
rect 5964 -1132 5979 -1126
rect 5515 -2000 5561 -1562
rect 5973 -1562 5979 -1132
rect 6013 -1132 6028 -1126
rect 6013 -1562 6019 -1132
rect 5973 -1574 6019 -1562
rect 6431 -1562 6437 -586
rect 6471 -1562 6477 -586
rect 6889 -586 6935 -574
rect 6889 -1068 6895 -586
rect 6880 -1074 6895 -1068
rect 6929 -1068 6935 -586
rect 7347 -586 7393 -574
rect 6929 -1074 6944 -1068
rect 6880 -1126 6886 -1074
rect 6938 -1126 6944 -1074
rect 6880 -1132 6895 -1126
rect 6431 -2000 6477 -1562
rect 6889 -1562 6895 -1132
rect 6929 -1132 6944 -1126
rect 6929 -1562 6935 -1132
rect 6889 -1574 6935 -1562
rect 7347 -1562 7353 -586
rect 7387 -1562 7393 -586
rect 7805 -586 7851 -574
rect 7805 -1068 7811 -586
rect 7796 -1074 7811 -1068
rect 7845 -1068 7851 -586
rect 8263 -586 8309 -574
rect 7845 -1074 7860 -1068
rect 7796 -1126 7802 -1074
rect 7854 -1126 7860 -1074
rect 7796 -1132 7811 -1126
rect 7347 -2000 7393 -1562
rect 7805 -1562 7811 -1132
rect 7845 -1132 7860 -1126
rect 7845 -1562 7851 -1132
rect 7805 -1574 7851 -1562
rect 8263 -1562 8269 -586
rect 8303 -1562 8309 -586
rect 8721 -586 8767 -574
rect 8721 -1068 8727 -586
rect 8712 -1074 8727 -1068
rect 8761 -1068 8767 -586
rect 9179 -586 9225 -574
rect 8761 -1074 8776 -1068
rect 8712 -1126 8718 -1074
rect 8770 -1126 8776 -1074
rect 8712 -1132 8727 -1126
rect 8263 -2000 8309 -1562
rect 8721 -1562 8727 -1132
rect 8761 -1132 8776 -1126
rect 8761 -1562 8767 -1132
rect 8721 -1574 8767 -1562
rect 9179 -1562 9185 -586
rect 9219 -1562 9225 -586
rect 9179 -2000 9225 -1562
rect 15440 -2000 15466 900
rect -1026 -2026 15466 -2000
rect 15500 -2060 15520 3600
rect -1080 -2080 15520 -2060
<< via1 >>
rect 3609 3264 3661 3316
rect 11079 3264 11131 3316
rect 6099 3064 6151 3116
rect 8589 3064 8641 3116
rect 3051 2544 3060 2596
rect 3060 2544 3094 2596
rect 3094 2544 3103 2596
rect 2493 1944 2502 1996
rect 2502 1944 2536 1996
rect 2536 1944 2545 1996
rect 4167 2544 4176 2596
rect 4176 2544 4210 2596
rect 4210 2544 4219 2596
rect 3609 1944 3618 1996
rect 3618 1944 3652 1996
rect 3652 1944 3661 1996
rect 4725 1944 4734 1996
rect 4734 1944 4768 1996
rect 4768 1944 4777 1996
rect 5541 2244 5550 2296
rect 5550 2244 5584 2296
rect 5584 2244 5593 2296
rect 4983 1944 4992 1996
rect 4992 1944 5026 1996
rect 5026 1944 5035 1996
rect 6657 2244 6666 2296
rect 6666 2244 6700 2296
rect 6700 2244 6709 2296
rect 6099 1944 6108 1996
rect 6108 1944 6142 1996
rect 6142 1944 6151 1996
rect 7215 1944 7224 1996
rect 7224 1944 7258 1996
rect 7258 1944 7267 1996
rect 8031 2244 8040 2296
rect 8040 2244 8074 2296
rect 8074 2244 8083 2296
rect 7473 1944 7482 1996
rect 7482 1944 7516 1996
rect 7516 1944 7525 1996
rect 9147 2244 9156 2296
rect 9156 2244 9190 2296
rect 9190 2244 9199 2296
rect 8589 1944 8598 1996
rect 8598 1944 8632 1996
rect 8632 1944 8641 1996
rect 9705 1944 9714 1996
rect 9714 1944 9748 1996
rect 9748 1944 9757 1996
rect 10521 2544 10530 2596
rect 10530 2544 10564 2596
rect 10564 2544 10573 2596
rect 9963 1944 9972 1996
rect 9972 1944 10006 1996
rect 10006 1944 10015 1996
rect 11637 2544 11646 2596
rect 11646 2544 11680 2596
rect 11680 2544 11689 2596
rect 11079 1944 11088 1996
rect 11088 1944 11122 1996
rect 11122 1944 11131 1996
rect 12195 1944 12204 1996
rect 12204 1944 12238 1996
rect 12238 1944 12247 1996
rect 6099 1464 6151 1516
rect 3609 1264 3661 1316
rect 8589 1464 8641 1516
rect 11079 1264 11131 1316
rect 3051 444 3060 496
rect 3060 444 3094 496
rect 3094 444 3103 496
rect 2493 144 2502 196
rect 2502 144 2536 196
rect 2536 144 2545 196
rect 4167 444 4176 496
rect 4176 444 4210 496
rect 4210 444 4219 496
rect 3609 144 3618 196
rect 3618 144 3652 196
rect 3652 144 3661 196
rect 4725 144 4734 196
rect 4734 144 4768 196
rect 4768 144 4777 196
rect 5541 744 5550 796
rect 5550 744 5584 796
rect 5584 744 5593 796
rect 4983 144 4992 196
rect 4992 144 5026 196
rect 5026 144 5035 196
rect 6657 744 6666 796
rect 6666 744 6700 796
rect 6700 744 6709 796
rect 6099 144 6108 196
rect 6108 144 6142 196
rect 6142 144 6151 196
rect 7215 144 7224 196
rect 7224 144 7258 196
rect 7258 144 7267 196
rect 8031 744 8040 796
rect 8040 744 8074 796
rect 8074 744 8083 796
rect 7473 144 7482 196
rect 7482 144 7516 196
rect 7516 144 7525 196
rect 9147 744 9156 796
rect 9156 744 9190 796
rect 9190 744 9199 796
rect 8589 144 8598 196
rect 8598 144 8632 196
rect 8632 144 8641 196
rect 9705 144 9714 196
rect 9714 144 9748 196
rect 9748 144 9757 196
rect 10521 444 10530 496
rect 10530 444 10564 496
rect 10564 444 10573 496
rect 9963 144 9972 196
rect 9972 144 10006 196
rect 10006 144 10015 196
rect 11637 444 11646 496
rect 11646 444 11680 496
rect 11680 444 11689 496
rect 11079 144 11088 196
rect 11088 144 11122 196
rect 11122 144 11131 196
rect 12195 144 12204 196
rect 12204 144 12238 196
rect 12238 144 12247 196
rect 5683 -502 5735 -484
rect 5683 -536 5735 -502
rect 5970 -1126 5979 -1074
rect 5979 -1126 6013 -1074
rect 6013 -1126 6022 -1074
rect 6886 -1126 6895 -1074
rect 6895 -1126 6929 -1074
rect 6929 -1126 6938 -1074
rect 7802 -1126 7811 -1074
rect 7811 -1126 7845 -1074
rect 7845 -1126 7854 -1074
rect 8718 -1126 8727 -1074
rect 8727 -1126 8761 -1074
rect 8761 -1126 8770 -1074
<< metal2 >>
rect 0 3318 15190 3340
rect 0 3316 15112 3318
rect 0 3264 3609 3316
rect 3661 3264 11079 3316
rect 11131 3264 15112 3316
rect 0 3262 15112 3264
rect 15168 3262 15190 3318
rect 0 3240 15190 3262
rect 0 3118 14990 3140
rect 0 3116 14912 3118
rect 0 3064 6099 3116
rect 6151 3064 8589 3116
rect 8641 3064 14912 3116
rect 0 3062 14912 3064
rect 14968 3062 14990 3118
rect 0 3040 14990 3062
rect -650 2598 14740 2620
rect -650 2542 -628 2598
rect -572 2596 14740 2598
rect -572 2544 3051 2596
rect 3103 2544 4167 2596
rect 4219 2544 10521 2596
rect 10573 2544 11637 2596
rect 11689 2544 14740 2596
rect -572 2542 14740 2544
rect -650 2520 14740 2542
rect -450 2298 14740 2320
rect -450 2242 -428 2298
rect -372 2296 14740 2298
rect -372 2244 5541 2296
rect 5593 2244 6657 2296
rect 6709 2244 8031 2296
rect 8083 2244 9147 2296
rect 9199 2244 14740 2296
rect -372 2242 14740 2244
rect -450 2220 14740 2242
rect -250 1998 14740 2020
rect -250 1942 -228 1998
rect -172 1996 14740 1998
rect -172 1944 2493 1996
rect 2545 1944 3609 1996
rect 3661 1944 4725 1996
rect 4777 1944 4983 1996
rect 5035 1944 6099 1996
rect 6151 1944 7215 1996
rect 7267 1944 7473 1996
rect 7525 1944 8589 1996
rect 8641 1944 9705 1996
rect 9757 1944 9963 1996
rect 10015 1944 11079 1996
rect 11131 1944 12195 1996
rect 12247 1944 14740 1996
rect -172 1942 14740 1944
rect -250 1920 14740 1942
rect 0 1518 15190 1540
rect 0 1516 15112 1518
rect 0 1464 6099 1516
rect 6151 1464 8589 1516
rect 8641 1464 15112 1516
rect 0 1462 15112 1464
rect 15168 1462 15190 1518
rect 0 1440 15190 1462
rect 0 1318 14990 1340
rect 0 1316 14912 1318
rect 0 1264 3609 1316
rect 3661 1264 11079 1316
rect 11131 1264 14912 1316
rect 0 1262 14912 1264
rect 14968 1262 14990 1318
rect 0 1240 14990 1262
rect -650 798 14740 820
rect -650 742 -628 798
rect -572 796 14740 798
rect -572 744 5541 796
rect 5593 744 6657 796
rect 6709 744 8031 796
rect 8083 744 9147 796
rect 9199 744 14740 796
rect -572 742 14740 744
rect -650 720 14740 742
rect -450 498 14740 520
rect -450 442 -428 498
rect -372 496 14740 498
rect -372 444 3051 496
rect 3103 444 4167 496
rect 4219 444 10521 496
rect 10573 444 11637 496
rect 11689 444 14740 496
rect -372 442 14740 444
rect -450 420 14740 442
rect -250 198 14740 220
rect -250 142 -228 198
rect -172 196 14740 198
rect -172 144 2493 196
rect 2545 144 3609 196
rect 3661 144 4725 196
rect 4777 144 4983 196
rect 5035 144 6099 196
rect 6151 144 7215 196
rect 7267 144 7473 196
rect 7525 144 8589 196
rect 8641 144 9705 196
rect 9757 144 9963 196
rect 10015 144 11079 196
rect 11131 144 12195 196
rect 12247 144 14740 196
rect -172 142 14740 144
rect -250 120 14740 142
rect -1200 -484 5741 -460
rect -1200 -536 5683 -484
rect 5735 -536 5741 -484
rect -1200 -560 5741 -536
rect -250 -1068 8744 -1050
rect -250 -1072 8776 -1068
rect -250 -1128 -228 -1072
rect -172 -1074 8776 -1072
rect -172 -1126 5970 -1074
rect 6022 -1126 6886 -1074
rect 6938 -1126 7802 -1074
rect 7854 -1126 8718 -1074
rect 8770 -1126 8776 -1074
rect -172 -1128 8776 -1126
rect -250 -1132 8776 -1128
rect -250 -1150 8744 -1132
<< via2 >>
rect 15112 3262 15168 3318
rect 14912 3062 14968 3118
rect -628 2542 -572 2598
rect -428 2242 -372 2298
rect -228 1942 -172 1998
rect 15112 1462 15168 1518
rect 14912 1262 14968 1318
rect -628 742 -572 798
rect -428 442 -372 498
rect -228 142 -172 198
rect -228 -1128 -172 -1072
<< metal3 >>
rect -650 2598 -550 3740
rect -650 2542 -628 2598
rect -572 2542 -550 2598
rect -650 798 -550 2542
rect -650 742 -628 798
rect -572 742 -550 798
rect -650 720 -550 742
rect -450 2298 -350 3740
rect -450 2242 -428 2298
rect -372 2242 -350 2298
rect -450 498 -350 2242
rect -450 442 -428 498
rect -372 442 -350 498
rect -450 420 -350 442
rect -250 1998 -150 3740
rect -250 1942 -228 1998
rect -172 1942 -150 1998
rect -250 198 -150 1942
rect 14890 3118 14990 3740
rect 14890 3062 14912 3118
rect 14968 3062 14990 3118
rect 14890 1318 14990 3062
rect 15090 3318 15190 3740
rect 15090 3262 15112 3318
rect 15168 3262 15190 3318
rect 15090 1518 15190 3262
rect 15090 1462 15112 1518
rect 15168 1462 15190 1518
rect 15090 1440 15190 1462
rect 14890 1262 14912 1318
rect 14968 1262 14990 1318
rect 14890 1240 14990 1262
rect -250 142 -228 198
rect -172 142 -150 198
rect -250 -1072 -150 142
rect -250 -1128 -228 -1072
rect -172 -1128 -150 -1072
rect -250 -1150 -150 -1128
use dummy_n  dummy_n_0
timestamp 1798149838
transform 1 0 0 0 1 0
box 0 0 2290 1122
use dummy_n  dummy_n_1
timestamp 1798149838
transform 1 0 12450 0 1 0
box 0 0 2290 1122
use dummy_n  dummy_n_2
timestamp 1798149838
transform 1 0 0 0 1 1800
box 0 0 2290 1122
use dummy_n  dummy_n_3
timestamp 1798149838
transform 1 0 12450 0 1 1800
box 0 0 2290 1122
<< labels >>
rlabel metal3 -400 3680 -400 3680 0 d1
port 1 nsew
rlabel metal3 -600 3680 -600 3680 0 d2
port 2 nsew
rlabel metal3 14940 3680 14940 3680 0 inp
port 3 nsew
rlabel metal3 15140 3680 15140 3680 0 inn
port 4 nsew
rlabel metal3 -200 3680 -200 3680 0 tail
port 5 nsew
rlabel metal2 -1160 -510 -1160 -510 0 vbn
port 6 nsew
rlabel viali 7370 -2040 7370 -2040 0 vss
port 7 nsew
<< end >>
