magic
tech sky130A
magscale 1 2
timestamp 1798149838
<< checkpaint >>
rect -1260 -1260 3550 2374
<< mvnmos >>
rect 58 26 558 1026
rect 616 26 1116 1026
rect 1174 26 1674 1026
rect 1732 26 2232 1026
<< mvndiff >>
rect 0 1014 58 1026
rect 0 38 12 1014
rect 46 38 58 1014
rect 0 26 58 38
rect 558 1014 616 1026
rect 558 38 570 1014
rect 604 38 616 1014
rect 558 26 616 38
rect 1116 1014 1174 1026
rect 1116 38 1128 1014
rect 1162 38 1174 1014
rect 1116 26 1174 38
rect 1674 1014 1732 1026
rect 1674 38 1686 1014
rect 1720 38 1732 1014
rect 1674 26 1732 38
rect 2232 1014 2290 1026
rect 2232 38 2244 1014
rect 2278 38 2290 1014
rect 2232 26 2290 38
<< mvndiffc >>
rect 12 38 46 1014
rect 570 38 604 1014
rect 1128 38 1162 1014
rect 1686 38 1720 1014
rect 2244 38 2278 1014
<< poly >>
rect 58 1098 558 1114
rect 58 1064 74 1098
rect 542 1064 558 1098
rect 58 1026 558 1064
rect 616 1098 1116 1114
rect 616 1064 632 1098
rect 1100 1064 1116 1098
rect 616 1026 1116 1064
rect 1174 1098 1674 1114
rect 1174 1064 1190 1098
rect 1658 1064 1674 1098
rect 1174 1026 1674 1064
rect 1732 1098 2232 1114
rect 1732 1064 1748 1098
rect 2216 1064 2232 1098
rect 1732 1026 2232 1064
rect 58 0 558 26
rect 616 0 1116 26
rect 1174 0 1674 26
rect 1732 0 2232 26
<< polycont >>
rect 74 1064 542 1098
rect 632 1064 1100 1098
rect 1190 1064 1658 1098
rect 1748 1064 2216 1098
<< locali >>
rect 58 1064 74 1098
rect 542 1064 558 1098
rect 616 1064 632 1098
rect 1100 1064 1116 1098
rect 1174 1064 1190 1098
rect 1658 1064 1674 1098
rect 1732 1064 1748 1098
rect 2216 1064 2232 1098
rect 12 1014 46 1030
rect 12 22 46 38
rect 570 1014 604 1030
rect 570 22 604 38
rect 1128 1014 1162 1030
rect 1128 22 1162 38
rect 1686 1014 1720 1030
rect 1686 22 1720 38
rect 2244 1014 2278 1030
rect 2244 22 2278 38
<< viali >>
rect 74 1064 542 1098
rect 632 1064 1100 1098
rect 1190 1064 1658 1098
rect 1748 1064 2216 1098
rect 12 38 46 1014
rect 570 38 604 1014
rect 1128 38 1162 1014
rect 1686 38 1720 1014
rect 2244 38 2278 1014
<< metal1 >>
rect 6 1098 2284 1122
rect 6 1064 74 1098
rect 542 1064 632 1098
rect 1100 1064 1190 1098
rect 1658 1064 1748 1098
rect 2216 1064 2284 1098
rect 6 1058 2284 1064
rect 6 1014 52 1058
rect 6 38 12 1014
rect 46 38 52 1014
rect 6 26 52 38
rect 564 1014 610 1058
rect 564 38 570 1014
rect 604 38 610 1014
rect 564 26 610 38
rect 1122 1014 1168 1058
rect 1122 38 1128 1014
rect 1162 38 1168 1014
rect 1122 26 1168 38
rect 1680 1014 1726 1058
rect 1680 38 1686 1014
rect 1720 38 1726 1014
rect 1680 26 1726 38
rect 2238 1014 2284 1058
rect 2238 38 2244 1014
rect 2278 38 2284 1014
rect 2238 26 2284 38
<< labels >>
rlabel metal1 1145 1090 1145 1090 0 vss
port 1 nsew
<< end >>
