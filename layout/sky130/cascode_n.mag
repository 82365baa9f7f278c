magic
tech sky130A
magscale 1 2
timestamp 1798070400
<< checkpaint >>
rect -1260 -1180 7540 2454
<< mvnmos >>
rect 58 106 258 1106
rect 316 106 516 1106
rect 692 106 892 1106
rect 950 106 1150 1106
rect 1326 106 1526 1106
rect 1584 106 1784 1106
rect 1960 106 2160 1106
rect 2218 106 2418 1106
rect 2594 106 2794 1106
rect 2852 106 3052 1106
rect 3228 106 3428 1106
rect 3486 106 3686 1106
rect 3862 106 4062 1106
rect 4120 106 4320 1106
rect 4496 106 4696 1106
rect 4754 106 4954 1106
rect 5130 106 5330 1106
rect 5388 106 5588 1106
rect 5764 106 5964 1106
rect 6022 106 6222 1106
<< mvndiff >>
rect 0 1094 58 1106
rect 0 118 12 1094
rect 46 118 58 1094
rect 0 106 58 118
rect 258 1094 316 1106
rect 258 118 270 1094
rect 304 118 316 1094
rect 258 106 316 118
rect 516 1094 574 1106
rect 516 118 528 1094
rect 562 118 574 1094
rect 516 106 574 118
rect 634 1094 692 1106
rect 634 118 646 1094
rect 680 118 692 1094
rect 634 106 692 118
rect 892 1094 950 1106
rect 892 118 904 1094
rect 938 118 950 1094
rect 892 106 950 118
rect 1150 1094 1208 1106
rect 1150 118 1162 1094
rect 1196 118 1208 1094
rect 1150 106 1208 118
rect 1268 1094 1326 1106
rect 1268 118 1280 1094
rect 1314 118 1326 1094
rect 1268 106 1326 118
rect 1526 1094 1584 1106
rect 1526 118 1538 1094
rect 1572 118 1584 1094
rect 1526 106 1584 118
rect 1784 1094 1842 1106
rect 1784 118 1796 1094
rect 1830 118 1842 1094
rect 1784 106 1842 118
rect 1902 1094 1960 1106
rect 1902 118 1914 1094
rect 1948 118 1960 1094
rect 1902 106 1960 118
rect 2160 1094 2218 1106
rect 2160 118 2172 1094
rect 2206 118 2218 1094
rect 2160 106 2218 118
rect 2418 1094 2476 1106
rect 2418 118 2430 1094
rect 2464 118 2476 1094
rect 2418 106 2476 118
rect 2536 1094 2594 1106
rect 2536 118 2548 1094
rect 2582 118 2594 1094
rect 2536 106 2594 118
rect 2794 1094 2852 1106
rect 2794 118 2806 1094
rect 2840 118 2852 1094
rect 2794 106 2852 118
rect 3052 1094 3110 1106
rect 3052 118 3064 1094
rect 3098 118 3110 1094
rect 3052 106 3110 118
rect 3170 1094 3228 1106
rect 3170 118 3182 1094
rect 3216 118 3228 1094
rect 3170 106 3228 118
rect 3428 1094 3486 1106
rect 3428 118 3440 1094
rect 3474 118 3486 1094
rect 3428 106 3486 118
rect 3686 1094 3744 1106
rect 3686 118 3698 1094
rect 3732 118 3744 1094
rect 3686 106 3744 118
rect 3804 1094 3862 1106
rect 3804 118 3816 1094
rect 3850 118 3862 1094
rect 3804 106 3862 118
rect 4062 1094 4120 1106
rect 4062 118 4074 1094
rect 4108 118 4120 1094
rect 4062 106 4120 118
rect 4320 1094 4378 1106
rect 4320 118 4332 1094
rect 4366 118 4378 1094
rect 4320 106 4378 118
rect 4438 1094 4496 1106
rect 4438 118 4450 1094
rect 4484 118 4496 1094
rect 4438 106 4496 118
rect 4696 1094 4754 1106
rect 4696 118 4708 1094
rect 4742 118 4754 1094
rect 4696 106 4754 118
rect 4954 1094 5012 1106
rect 4954 118 4966 1094
rect 5000 118 5012 1094
rect 4954 106 5012 118
rect 5072 1094 5130 1106
rect 5072 118 5084 1094
rect 5118 118 5130 1094
rect 5072 106 5130 118
rect 5330 1094 5388 1106
rect 5330 118 5342 1094
rect 5376 118 5388 1094
rect 5330 106 5388 118
rect 5588 1094 5646 1106
rect 5588 118 5600 1094
rect 5634 118 5646 1094
rect 5588 106 5646 118
rect 5706 1094 5764 1106
rect 5706 118 5718 1094
rect 5752 118 5764 1094
rect 5706 106 5764 118
rect 5964 1094 6022 1106
rect 5964 118 5976 1094
rect 6010 118 6022 1094
rect 5964 106 6022 118
rect 6222 1094 6280 1106
rect 6222 118 6234 1094
rect 6268 118 6280 1094
rect 6222 106 6280 118
<< mvndiffc >>
rect 12 118 46 1094
rect 270 118 304 1094
rect 528 118 562 1094
rect 646 118 680 1094
rect 904 118 938 1094
rect 1162 118 1196 1094
rect 1280 118 1314 1094
rect 1538 118 1572 1094
rect 1796 118 1830 1094
rect 1914 118 1948 1094
rect 2172 118 2206 1094
rect 2430 118 2464 1094
rect 2548 118 2582 1094
rect 2806 118 2840 1094
rect 3064 118 3098 1094
rect 3182 118 3216 1094
rect 3440 118 3474 1094
rect 3698 118 3732 1094
rect 3816 118 3850 1094
rect 4074 118 4108 1094
rect 4332 118 4366 1094
rect 4450 118 4484 1094
rect 4708 118 4742 1094
rect 4966 118 5000 1094
rect 5084 118 5118 1094
rect 5342 118 5376 1094
rect 5600 118 5634 1094
rect 5718 118 5752 1094
rect 5976 118 6010 1094
rect 6234 118 6268 1094
<< mvpsubdiff >>
rect -280 1364 6560 1480
rect -280 -84 -164 1364
rect -130 1280 6410 1330
rect -130 0 -80 1280
rect 6360 0 6410 1280
rect -130 -50 6410 0
rect 6444 -84 6560 1364
rect -280 -200 6560 -84
<< mvpsubdiffcont >>
rect -164 1330 6444 1364
rect -164 -50 -130 1330
rect 6410 -50 6444 1330
rect -164 -84 6444 -50
<< poly >>
rect 58 1178 258 1194
rect 58 1144 74 1178
rect 242 1144 258 1178
rect 58 1106 258 1144
rect 316 1178 516 1194
rect 316 1144 332 1178
rect 500 1144 516 1178
rect 316 1106 516 1144
rect 692 1178 892 1194
rect 692 1144 708 1178
rect 876 1144 892 1178
rect 692 1106 892 1144
rect 950 1178 1150 1194
rect 950 1144 966 1178
rect 1134 1144 1150 1178
rect 950 1106 1150 1144
rect 1326 1178 1526 1194
rect 1326 1144 1342 1178
rect 1510 1144 1526 1178
rect 1326 1106 1526 1144
rect 1584 1178 1784 1194
rect 1584 1144 1600 1178
rect 1768 1144 1784 1178
rect 1584 1106 1784 1144
rect 1960 1178 2160 1194
rect 1960 1144 1976 1178
rect 2144 1144 2160 1178
rect 1960 1106 2160 1144
rect 2218 1178 2418 1194
rect 2218 1144 2234 1178
rect 2402 1144 2418 1178
rect 2218 1106 2418 1144
rect 2594 1178 2794 1194
rect 2594 1144 2610 1178
rect 2778 1144 2794 1178
rect 2594 1106 2794 1144
rect 2852 1178 3052 1194
rect 2852 1144 2868 1178
rect 3036 1144 3052 1178
rect 2852 1106 3052 1144
rect 3228 1178 3428 1194
rect 3228 1144 3244 1178
rect 3412 1144 3428 1178
rect 3228 1106 3428 1144
rect 3486 1178 3686 1194
rect 3486 1144 3502 1178
rect 3670 1144 3686 1178
rect 3486 1106 3686 1144
rect 3862 1178 4062 1194
rect 3862 1144 3878 1178
rect 4046 1144 4062 1178
rect 3862 1106 4062 1144
rect 4120 1178 4320 1194
rect 4120 1144 4136 1178
rect 4304 1144 4320 1178
rect 4120 1106 4320 1144
rect 4496 1178 4696 1194
rect 4496 1144 4512 1178
rect 4680 1144 4696 1178
rect 4496 1106 4696 1144
rect 4754 1178 4954 1194
rect 4754 1144 4770 1178
rect 4938 1144 4954 1178
rect 4754 1106 4954 1144
rect 5130 1178 5330 1194
rect 5130 1144 5146 1178
rect 5314 1144 5330 1178
rect 5130 1106 5330 1144
rect 5388 1178 5588 1194
rect 5388 1144 5404 1178
rect 5572 1144 5588 1178
rect 5388 1106 5588 1144
rect 5764 1178 5964 1194
rect 5764 1144 5780 1178
rect 5948 1144 5964 1178
rect 5764 1106 5964 1144
rect 6022 1178 6222 1194
rect 6022 1144 6038 1178
rect 6206 1144 6222 1178
rect 6022 1106 6222 1144
rect 58 80 258 106
rect 316 80 516 106
rect 692 80 892 106
rect 950 80 1150 106
rect 1326 80 1526 106
rect 1584 80 1784 106
rect 1960 80 2160 106
rect 2218 80 2418 106
rect 2594 80 2794 106
rect 2852 80 3052 106
rect 3228 80 3428 106
rect 3486 80 3686 106
rect 3862 80 4062 106
rect 4120 80 4320 106
rect 4496 80 4696 106
rect 4754 80 4954 106
rect 5130 80 5330 106
rect 5388 80 5588 106
rect 5764 80 5964 106
rect 6022 80 6222 106
<< polycont >>
rect 74 1144 242 1178
rect 332 1144 500 1178
rect 708 1144 876 1178
rect 966 1144 1134 1178
rect 1342 1144 1510 1178
rect 1600 1144 1768 1178
rect 1976 1144 2144 1178
rect 2234 1144 2402 1178
rect 2610 1144 2778 1178
rect 2868 1144 3036 1178
rect 3244 1144 3412 1178
rect 3502 1144 3670 1178
rect 3878 1144 4046 1178
rect 4136 1144 4304 1178
rect 4512 1144 4680 1178
rect 4770 1144 4938 1178
rect 5146 1144 5314 1178
rect 5404 1144 5572 1178
rect 5780 1144 5948 1178
rect 6038 1144 6206 1178
<< locali >>
rect -260 1440 6540 1460
rect -260 -160 -240 1440
rect -206 1364 6486 1406
rect -206 -84 -164 1364
rect -130 1300 6410 1330
rect -130 -20 -100 1300
rect 58 1144 74 1178
rect 242 1144 258 1178
rect 316 1144 332 1178
rect 500 1144 516 1178
rect 692 1144 708 1178
rect 876 1144 892 1178
rect 950 1144 966 1178
rect 1134 1144 1150 1178
rect 1326 1144 1342 1178
rect 1510 1144 1526 1178
rect 1584 1144 1600 1178
rect 1768 1144 1784 1178
rect 1960 1144 1976 1178
rect 2144 1144 2160 1178
rect 2218 1144 2234 1178
rect 2402 1144 2418 1178
rect 2594 1144 2610 1178
rect 2778 1144 2794 1178
rect 2852 1144 2868 1178
rect 3036 1144 3052 1178
rect 3228 1144 3244 1178
rect 3412 1144 3428 1178
rect 3486 1144 3502 1178
rect 3670 1144 3686 1178
rect 3862 1144 3878 1178
rect 4046 1144 4062 1178
rect 4120 1144 4136 1178
rect 4304 1144 4320 1178
rect 4496 1144 4512 1178
rect 4680 1144 4696 1178
rect 4754 1144 4770 1178
rect 4938 1144 4954 1178
rect 5130 1144 5146 1178
rect 5314 1144 5330 1178
rect 5388 1144 5404 1178
rect 5572 1144 5588 1178
rect 5764 1144 5780 1178
rect 5948 1144 5964 1178
rect 6022 1144 6038 1178
rect 6206 1144 6222 1178
rect 12 1094 46 1110
rect 12 102 46 118
rect 270 1094 304 1110
rect 270 102 304 118
rect 528 1094 562 1110
rect 528 102 562 118
rect 646 1094 680 1110
rect 646 102 680 118
rect 904 1094 938 1110
rect 904 102 938 118
rect 1162 1094 1196 1110
rect 1162 102 1196 118
rect 1280 1094 1314 1110
rect 1280 102 1314 118
rect 1538 1094 1572 1110
rect 1538 102 1572 118
rect 1796 1094 1830 1110
rect 1796 102 1830 118
rect 1914 1094 1948 1110
rect 1914 102 1948 118
rect 2172 1094 2206 1110
rect 2172 102 2206 118
rect 2430 1094 2464 1110
rect 2430 102 2464 118
rect 2548 1094 2582 1110
rect 2548 102 2582 118
rect 2806 1094 2840 1110
rect 2806 102 2840 118
rect 3064 1094 3098 1110
rect 3064 102 3098 118
rect 3182 1094 3216 1110
rect 3182 102 3216 118
rect 3440 1094 3474 1110
rect 3440 102 3474 118
rect 3698 1094 3732 1110
rect 3698 102 3732 118
rect 3816 1094 3850 1110
rect 3816 102 3850 118
rect 4074 1094 4108 1110
rect 4074 102 4108 118
rect 4332 1094 4366 1110
rect 4332 102 4366 118
rect 4450 1094 4484 1110
rect 4450 102 4484 118
rect 4708 1094 4742 1110
rect 4708 102 4742 118
rect 4966 1094 5000 1110
rect 4966 102 5000 118
rect 5084 1094 5118 1110
rect 5084 102 5118 118
rect 5342 1094 5376 1110
rect 5342 102 5376 118
rect 5600 1094 5634 1110
rect 5600 102 5634 118
rect 5718 1094 5752 1110
rect 5718 102 5752 118
rect 5976 1094 6010 1110
rect 5976 102 6010 118
rect 6234 1094 6268 1110
rect 6234 102 6268 118
rect 6380 -20 6410 1300
rect -130 -50 6410 -20
rect 6444 -84 6486 1364
rect -206 -126 6486 -84
rect 6520 -160 6540 1440
rect -260 -180 6540 -160
<< viali >>
rect -240 1406 6520 1440
rect -240 -126 -206 1406
rect 74 1144 242 1178
rect 332 1144 500 1178
rect 708 1144 876 1178
rect 966 1144 1134 1178
rect 1342 1144 1510 1178
rect 1600 1144 1768 1178
rect 1976 1144 2144 1178
rect 2234 1144 2402 1178
rect 2610 1144 2778 1178
rect 2868 1144 3036 1178
rect 3244 1144 3412 1178
rect 3502 1144 3670 1178
rect 3878 1144 4046 1178
rect 4136 1144 4304 1178
rect 4512 1144 4680 1178
rect 4770 1144 4938 1178
rect 5146 1144 5314 1178
rect 5404 1144 5572 1178
rect 5780 1144 5948 1178
rect 6038 1144 6206 1178
rect 12 118 46 1094
rect 270 118 304 1094
rect 528 118 562 1094
rect 646 118 680 1094
rect 904 118 938 1094
rect 1162 118 1196 1094
rect 1280 118 1314 1094
rect 1538 118 1572 1094
rect 1796 118 1830 1094
rect 1914 118 1948 1094
rect 2172 118 2206 1094
rect 2430 118 2464 1094
rect 2548 118 2582 1094
rect 2806 118 2840 1094
rect 3064 118 3098 1094
rect 3182 118 3216 1094
rect 3440 118 3474 1094
rect 3698 118 3732 1094
rect 3816 118 3850 1094
rect 4074 118 4108 1094
rect 4332 118 4366 1094
rect 4450 118 4484 1094
rect 4708 118 4742 1094
rect 4966 118 5000 1094
rect 5084 118 5118 1094
rect 5342 118 5376 1094
rect 5600 118 5634 1094
rect 5718 118 5752 1094
rect 5976 118 6010 1094
rect 6234 118 6268 1094
rect 6486 -126 6520 1406
rect -240 -160 6520 -126
<< metal1 >>
rect -260 1446 6540 1460
rect -260 1440 -26 1446
rect 26 1440 6540 1446
rect -260 -160 -240 1440
rect -206 1394 -26 1406
rect 26 1394 6486 1406
rect -206 1380 6486 1394
rect -206 546 -180 1380
rect 1523 1316 1587 1322
rect 1523 1264 1529 1316
rect 1581 1264 1587 1316
rect 1523 1202 1587 1264
rect 2157 1316 2221 1322
rect 2157 1264 2163 1316
rect 2215 1264 2221 1316
rect 2157 1202 2221 1264
rect 4059 1316 4123 1322
rect 4059 1264 4065 1316
rect 4117 1264 4123 1316
rect 4059 1202 4123 1264
rect 4693 1316 4757 1322
rect 4693 1264 4699 1316
rect 4751 1264 4757 1316
rect 4693 1202 4757 1264
rect 6 1178 568 1202
rect 6 1144 74 1178
rect 242 1144 332 1178
rect 500 1144 568 1178
rect 6 1138 568 1144
rect 696 1196 1146 1202
rect 696 1178 895 1196
rect 696 1144 708 1178
rect 876 1144 895 1178
rect 947 1178 1146 1196
rect 947 1144 966 1178
rect 1134 1144 1146 1178
rect 696 1138 1146 1144
rect 1330 1178 1780 1202
rect 1330 1144 1342 1178
rect 1510 1144 1600 1178
rect 1768 1144 1780 1178
rect 1330 1138 1780 1144
rect 1964 1178 2414 1202
rect 1964 1144 1976 1178
rect 2144 1144 2234 1178
rect 2402 1144 2414 1178
rect 1964 1138 2414 1144
rect 2598 1196 3048 1202
rect 2598 1178 2797 1196
rect 2598 1144 2610 1178
rect 2778 1144 2797 1178
rect 2849 1178 3048 1196
rect 2849 1144 2868 1178
rect 3036 1144 3048 1178
rect 2598 1138 3048 1144
rect 3232 1196 3682 1202
rect 3232 1178 3431 1196
rect 3232 1144 3244 1178
rect 3412 1144 3431 1178
rect 3483 1178 3682 1196
rect 3483 1144 3502 1178
rect 3670 1144 3682 1178
rect 3232 1138 3682 1144
rect 3866 1178 4316 1202
rect 3866 1144 3878 1178
rect 4046 1144 4136 1178
rect 4304 1144 4316 1178
rect 3866 1138 4316 1144
rect 4500 1178 4950 1202
rect 4500 1144 4512 1178
rect 4680 1144 4770 1178
rect 4938 1144 4950 1178
rect 4500 1138 4950 1144
rect 5134 1196 5584 1202
rect 5134 1178 5333 1196
rect 5134 1144 5146 1178
rect 5314 1144 5333 1178
rect 5385 1178 5584 1196
rect 5385 1144 5404 1178
rect 5572 1144 5584 1178
rect 5134 1138 5584 1144
rect 5712 1178 6274 1202
rect 5712 1144 5780 1178
rect 5948 1144 6038 1178
rect 6206 1144 6274 1178
rect 5712 1138 6274 1144
rect 6 1094 52 1138
rect 6 546 12 1094
rect -206 466 12 546
rect -206 -100 -180 466
rect 6 118 12 466
rect 46 118 52 1094
rect 6 106 52 118
rect 264 1094 310 1138
rect 264 118 270 1094
rect 304 118 310 1094
rect 264 106 310 118
rect 522 1094 568 1138
rect 522 118 528 1094
rect 562 118 568 1094
rect 640 1094 686 1106
rect 640 263 646 1094
rect 631 257 646 263
rect 680 263 686 1094
rect 898 1094 944 1106
rect 898 763 904 1094
rect 889 757 904 763
rect 938 763 944 1094
rect 1156 1094 1202 1106
rect 938 757 953 763
rect 889 705 895 757
rect 947 705 953 757
rect 889 699 904 705
rect 680 257 695 263
rect 631 205 637 257
rect 689 205 695 257
rect 631 199 646 205
rect 522 106 568 118
rect 640 118 646 199
rect 680 199 695 205
rect 680 118 686 199
rect 640 106 686 118
rect 898 118 904 699
rect 938 699 953 705
rect 938 118 944 699
rect 1156 263 1162 1094
rect 1147 257 1162 263
rect 1196 263 1202 1094
rect 1274 1094 1320 1106
rect 1274 513 1280 1094
rect 1265 507 1280 513
rect 1314 513 1320 1094
rect 1532 1094 1578 1106
rect 1532 1013 1538 1094
rect 1523 1007 1538 1013
rect 1572 1013 1578 1094
rect 1790 1094 1836 1106
rect 1572 1007 1587 1013
rect 1523 955 1529 1007
rect 1581 955 1587 1007
rect 1523 949 1538 955
rect 1314 507 1329 513
rect 1265 455 1271 507
rect 1323 455 1329 507
rect 1265 449 1280 455
rect 1196 257 1211 263
rect 1147 205 1153 257
rect 1205 205 1211 257
rect 1147 199 1162 205
rect 898 106 944 118
rect 1156 118 1162 199
rect 1196 199 1211 205
rect 1196 118 1202 199
rect 1156 106 1202 118
rect 1274 118 1280 449
rect 1314 449 1329 455
rect 1314 118 1320 449
rect 1274 106 1320 118
rect 1532 118 1538 949
rect 1572 949 1587 955
rect 1572 118 1578 949
rect 1790 513 1796 1094
rect 1781 507 1796 513
rect 1830 513 1836 1094
rect 1908 1094 1954 1106
rect 1908 513 1914 1094
rect 1830 507 1845 513
rect 1781 455 1787 507
rect 1839 455 1845 507
rect 1781 449 1796 455
rect 1532 106 1578 118
rect 1790 118 1796 449
rect 1830 449 1845 455
rect 1899 507 1914 513
rect 1948 513 1954 1094
rect 2166 1094 2212 1106
rect 2166 1013 2172 1094
rect 2157 1007 2172 1013
rect 2206 1013 2212 1094
rect 2424 1094 2470 1106
rect 2206 1007 2221 1013
rect 2157 955 2163 1007
rect 2215 955 2221 1007
rect 2157 949 2172 955
rect 1948 507 1963 513
rect 1899 455 1905 507
rect 1957 455 1963 507
rect 1899 449 1914 455
rect 1830 118 1836 449
rect 1790 106 1836 118
rect 1908 118 1914 449
rect 1948 449 1963 455
rect 1948 118 1954 449
rect 1908 106 1954 118
rect 2166 118 2172 949
rect 2206 949 2221 955
rect 2206 118 2212 949
rect 2424 513 2430 1094
rect 2415 507 2430 513
rect 2464 513 2470 1094
rect 2542 1094 2588 1106
rect 2464 507 2479 513
rect 2415 455 2421 507
rect 2473 455 2479 507
rect 2415 449 2430 455
rect 2166 106 2212 118
rect 2424 118 2430 449
rect 2464 449 2479 455
rect 2464 118 2470 449
rect 2542 263 2548 1094
rect 2533 257 2548 263
rect 2582 263 2588 1094
rect 2800 1094 2846 1106
rect 2800 763 2806 1094
rect 2791 757 2806 763
rect 2840 763 2846 1094
rect 3058 1094 3104 1106
rect 2840 757 2855 763
rect 2791 705 2797 757
rect 2849 705 2855 757
rect 2791 699 2806 705
rect 2582 257 2597 263
rect 2533 205 2539 257
rect 2591 205 2597 257
rect 2533 199 2548 205
rect 2424 106 2470 118
rect 2542 118 2548 199
rect 2582 199 2597 205
rect 2582 118 2588 199
rect 2542 106 2588 118
rect 2800 118 2806 699
rect 2840 699 2855 705
rect 2840 118 2846 699
rect 3058 263 3064 1094
rect 3049 257 3064 263
rect 3098 263 3104 1094
rect 3176 1094 3222 1106
rect 3176 263 3182 1094
rect 3098 257 3113 263
rect 3049 205 3055 257
rect 3107 205 3113 257
rect 3049 199 3064 205
rect 2800 106 2846 118
rect 3058 118 3064 199
rect 3098 199 3113 205
rect 3167 257 3182 263
rect 3216 263 3222 1094
rect 3434 1094 3480 1106
rect 3434 763 3440 1094
rect 3425 757 3440 763
rect 3474 763 3480 1094
rect 3692 1094 3738 1106
rect 3474 757 3489 763
rect 3425 705 3431 757
rect 3483 705 3489 757
rect 3425 699 3440 705
rect 3216 257 3231 263
rect 3167 205 3173 257
rect 3225 205 3231 257
rect 3167 199 3182 205
rect 3098 118 3104 199
rect 3058 106 3104 118
rect 3176 118 3182 199
rect 3216 199 3231 205
rect 3216 118 3222 199
rect 3176 106 3222 118
rect 3434 118 3440 699
rect 3474 699 3489 705
rect 3474 118 3480 699
rect 3692 263 3698 1094
rect 3683 257 3698 263
rect 3732 263 3738 1094
rect 3810 1094 3856 1106
rect 3810 513 3816 1094
rect 3801 507 3816 513
rect 3850 513 3856 1094
rect 4068 1094 4114 1106
rect 4068 1013 4074 1094
rect 4059 1007 4074 1013
rect 4108 1013 4114 1094
rect 4326 1094 4372 1106
rect 4108 1007 4123 1013
rect 4059 955 4065 1007
rect 4117 955 4123 1007
rect 4059 949 4074 955
rect 3850 507 3865 513
rect 3801 455 3807 507
rect 3859 455 3865 507
rect 3801 449 3816 455
rect 3732 257 3747 263
rect 3683 205 3689 257
rect 3741 205 3747 257
rect 3683 199 3698 205
rect 3434 106 3480 118
rect 3692 118 3698 199
rect 3732 199 3747 205
rect 3732 118 3738 199
rect 3692 106 3738 118
rect 3810 118 3816 449
rect 3850 449 3865 455
rect 3850 118 3856 449
rect 3810 106 3856 118
rect 4068 118 4074 949
rect 4108 949 4123 955
rect 4108 118 4114 949
rect 4326 513 4332 1094
rect 4317 507 4332 513
rect 4366 513 4372 1094
rect 4444 1094 4490 1106
rect 4444 513 4450 1094
rect 4366 507 4381 513
rect 4317 455 4323 507
rect 4375 455 4381 507
rect 4317 449 4332 455
rect 4068 106 4114 118
rect 4326 118 4332 449
rect 4366 449 4381 455
rect 4435 507 4450 513
rect 4484 513 4490 1094
rect 4702 1094 4748 1106
rect 4702 1013 4708 1094
rect 4693 1007 4708 1013
rect 4742 1013 4748 1094
rect 4960 1094 5006 1106
rect 4742 1007 4757 1013
rect 4693 955 4699 1007
rect 4751 955 4757 1007
rect 4693 949 4708 955
rect 4484 507 4499 513
rect 4435 455 4441 507
rect 4493 455 4499 507
rect 4435 449 4450 455
rect 4366 118 4372 449
rect 4326 106 4372 118
rect 4444 118 4450 449
rect 4484 449 4499 455
rect 4484 118 4490 449
rect 4444 106 4490 118
rect 4702 118 4708 949
rect 4742 949 4757 955
rect 4742 118 4748 949
rect 4960 513 4966 1094
rect 4951 507 4966 513
rect 5000 513 5006 1094
rect 5078 1094 5124 1106
rect 5000 507 5015 513
rect 4951 455 4957 507
rect 5009 455 5015 507
rect 4951 449 4966 455
rect 4702 106 4748 118
rect 4960 118 4966 449
rect 5000 449 5015 455
rect 5000 118 5006 449
rect 5078 263 5084 1094
rect 5069 257 5084 263
rect 5118 263 5124 1094
rect 5336 1094 5382 1106
rect 5336 763 5342 1094
rect 5327 757 5342 763
rect 5376 763 5382 1094
rect 5594 1094 5640 1106
rect 5376 757 5391 763
rect 5327 705 5333 757
rect 5385 705 5391 757
rect 5327 699 5342 705
rect 5118 257 5133 263
rect 5069 205 5075 257
rect 5127 205 5133 257
rect 5069 199 5084 205
rect 4960 106 5006 118
rect 5078 118 5084 199
rect 5118 199 5133 205
rect 5118 118 5124 199
rect 5078 106 5124 118
rect 5336 118 5342 699
rect 5376 699 5391 705
rect 5376 118 5382 699
rect 5594 263 5600 1094
rect 5585 257 5600 263
rect 5634 263 5640 1094
rect 5712 1094 5758 1138
rect 5634 257 5649 263
rect 5585 205 5591 257
rect 5643 205 5649 257
rect 5585 199 5600 205
rect 5336 106 5382 118
rect 5594 118 5600 199
rect 5634 199 5649 205
rect 5634 118 5640 199
rect 5594 106 5640 118
rect 5712 118 5718 1094
rect 5752 118 5758 1094
rect 5712 106 5758 118
rect 5970 1094 6016 1138
rect 5970 118 5976 1094
rect 6010 118 6016 1094
rect 5970 106 6016 118
rect 6228 1094 6274 1138
rect 6228 118 6234 1094
rect 6268 546 6274 1094
rect 6460 546 6486 1380
rect 6268 466 6486 546
rect 6268 118 6274 466
rect 6228 106 6274 118
rect 6460 -100 6486 466
rect -206 -126 6486 -100
rect 6520 -160 6540 1440
rect -260 -180 6540 -160
<< via1 >>
rect -26 1440 26 1446
rect -26 1406 26 1440
rect -26 1394 26 1406
rect 1529 1264 1581 1316
rect 2163 1264 2215 1316
rect 4065 1264 4117 1316
rect 4699 1264 4751 1316
rect 895 1144 947 1196
rect 2797 1144 2849 1196
rect 3431 1144 3483 1196
rect 5333 1144 5385 1196
rect 895 705 904 757
rect 904 705 938 757
rect 938 705 947 757
rect 637 205 646 257
rect 646 205 680 257
rect 680 205 689 257
rect 1529 955 1538 1007
rect 1538 955 1572 1007
rect 1572 955 1581 1007
rect 1271 455 1280 507
rect 1280 455 1314 507
rect 1314 455 1323 507
rect 1153 205 1162 257
rect 1162 205 1196 257
rect 1196 205 1205 257
rect 1787 455 1796 507
rect 1796 455 1830 507
rect 1830 455 1839 507
rect 2163 955 2172 1007
rect 2172 955 2206 1007
rect 2206 955 2215 1007
rect 1905 455 1914 507
rect 1914 455 1948 507
rect 1948 455 1957 507
rect 2421 455 2430 507
rect 2430 455 2464 507
rect 2464 455 2473 507
rect 2797 705 2806 757
rect 2806 705 2840 757
rect 2840 705 2849 757
rect 2539 205 2548 257
rect 2548 205 2582 257
rect 2582 205 2591 257
rect 3055 205 3064 257
rect 3064 205 3098 257
rect 3098 205 3107 257
rect 3431 705 3440 757
rect 3440 705 3474 757
rect 3474 705 3483 757
rect 3173 205 3182 257
rect 3182 205 3216 257
rect 3216 205 3225 257
rect 4065 955 4074 1007
rect 4074 955 4108 1007
rect 4108 955 4117 1007
rect 3807 455 3816 507
rect 3816 455 3850 507
rect 3850 455 3859 507
rect 3689 205 3698 257
rect 3698 205 3732 257
rect 3732 205 3741 257
rect 4323 455 4332 507
rect 4332 455 4366 507
rect 4366 455 4375 507
rect 4699 955 4708 1007
rect 4708 955 4742 1007
rect 4742 955 4751 1007
rect 4441 455 4450 507
rect 4450 455 4484 507
rect 4484 455 4493 507
rect 4957 455 4966 507
rect 4966 455 5000 507
rect 5000 455 5009 507
rect 5333 705 5342 757
rect 5342 705 5376 757
rect 5376 705 5385 757
rect 5075 205 5084 257
rect 5084 205 5118 257
rect 5118 205 5127 257
rect 5591 205 5600 257
rect 5600 205 5634 257
rect 5634 205 5643 257
<< metal2 >>
rect -40 1448 40 1460
rect -40 1392 -28 1448
rect 28 1392 40 1448
rect -40 1380 40 1392
rect 631 1318 5649 1330
rect 631 1316 3612 1318
rect 631 1264 1529 1316
rect 1581 1264 2163 1316
rect 2215 1264 3612 1316
rect 631 1262 3612 1264
rect 3668 1316 5649 1318
rect 3668 1264 4065 1316
rect 4117 1264 4699 1316
rect 4751 1264 5649 1316
rect 3668 1262 5649 1264
rect 631 1250 5649 1262
rect 631 1198 5649 1210
rect 631 1196 2612 1198
rect 631 1144 895 1196
rect 947 1144 2612 1196
rect 631 1142 2612 1144
rect 2668 1196 5649 1198
rect 2668 1144 2797 1196
rect 2849 1144 3431 1196
rect 3483 1144 5333 1196
rect 5385 1144 5649 1196
rect 2668 1142 5649 1144
rect 631 1130 5649 1142
rect 631 1009 5649 1041
rect 631 1007 3412 1009
rect 631 955 1529 1007
rect 1581 955 2163 1007
rect 2215 955 3412 1007
rect 631 953 3412 955
rect 3468 1007 5649 1009
rect 3468 955 4065 1007
rect 4117 955 4699 1007
rect 4751 955 5649 1007
rect 3468 953 5649 955
rect 631 921 5649 953
rect 631 759 5649 791
rect 631 757 2812 759
rect 2868 757 5649 759
rect 631 705 895 757
rect 947 705 2797 757
rect 2868 705 3431 757
rect 3483 705 5333 757
rect 5385 705 5649 757
rect 631 703 2812 705
rect 2868 703 5649 705
rect 631 671 5649 703
rect 631 509 5649 541
rect 631 507 3212 509
rect 631 455 1271 507
rect 1323 455 1787 507
rect 1839 455 1905 507
rect 1957 455 2421 507
rect 2473 455 3212 507
rect 631 453 3212 455
rect 3268 507 5649 509
rect 3268 455 3807 507
rect 3859 455 4323 507
rect 4375 455 4441 507
rect 4493 455 4957 507
rect 5009 455 5649 507
rect 3268 453 5649 455
rect 631 421 5649 453
rect 631 259 5649 291
rect 631 257 3012 259
rect 3068 257 5649 259
rect 631 205 637 257
rect 689 205 1153 257
rect 1205 205 2539 257
rect 2591 205 3012 257
rect 3107 205 3173 257
rect 3225 205 3689 257
rect 3741 205 5075 257
rect 5127 205 5591 257
rect 5643 205 5649 257
rect 631 203 3012 205
rect 3068 203 5649 205
rect 631 171 5649 203
<< via2 >>
rect -28 1446 28 1448
rect -28 1394 -26 1446
rect -26 1394 26 1446
rect 26 1394 28 1446
rect -28 1392 28 1394
rect 3612 1262 3668 1318
rect 2612 1142 2668 1198
rect 3412 953 3468 1009
rect 2812 757 2868 759
rect 2812 705 2849 757
rect 2849 705 2868 757
rect 2812 703 2868 705
rect 3212 453 3268 509
rect 3012 257 3068 259
rect 3012 205 3055 257
rect 3055 205 3068 257
rect 3012 203 3068 205
<< metal3 >>
rect -50 1448 50 1480
rect -50 1392 -28 1448
rect 28 1392 50 1448
rect -50 1370 50 1392
rect 2590 1198 2690 1480
rect 2590 1142 2612 1198
rect 2668 1142 2690 1198
rect 2590 1120 2690 1142
rect 2790 759 2890 1480
rect 2790 703 2812 759
rect 2868 703 2890 759
rect 2790 681 2890 703
rect 2990 259 3090 1480
rect 3190 509 3290 1480
rect 3390 1009 3490 1480
rect 3590 1318 3690 1480
rect 3590 1262 3612 1318
rect 3668 1262 3690 1318
rect 3590 1240 3690 1262
rect 3390 953 3412 1009
rect 3468 953 3490 1009
rect 3390 931 3490 953
rect 3190 453 3212 509
rect 3268 453 3290 509
rect 3190 431 3290 453
rect 2990 203 3012 259
rect 3068 203 3090 259
rect 2990 181 3090 203
<< comment >>
rect 782 596 802 616
rect 1040 596 1060 616
rect 1416 596 1436 616
rect 1674 596 1694 616
rect 2050 596 2070 616
rect 2308 596 2328 616
rect 2684 596 2704 616
rect 2942 596 2962 616
rect 3318 596 3338 616
rect 3576 596 3596 616
rect 3952 596 3972 616
rect 4210 596 4230 616
rect 4586 596 4606 616
rect 4844 596 4864 616
rect 5220 596 5240 616
rect 5478 596 5498 616
<< labels >>
rlabel comment 792 606 792 606 0 M3
rlabel comment 1050 606 1050 606 0 M3
rlabel comment 1426 606 1426 606 0 M4
rlabel comment 1684 606 1684 606 0 M4
rlabel comment 2060 606 2060 606 0 M4
rlabel comment 2318 606 2318 606 0 M4
rlabel comment 2694 606 2694 606 0 M3
rlabel comment 2952 606 2952 606 0 M3
rlabel comment 3328 606 3328 606 0 M3
rlabel comment 3586 606 3586 606 0 M3
rlabel comment 3962 606 3962 606 0 M4
rlabel comment 4220 606 4220 606 0 M4
rlabel comment 4596 606 4596 606 0 M4
rlabel comment 4854 606 4854 606 0 M4
rlabel comment 5230 606 5230 606 0 M3
rlabel comment 5488 606 5488 606 0 M3
rlabel metal3 2840 1460 2840 1460 0 n4
port 1 nsew
rlabel metal3 3440 1460 3440 1460 0 n2
port 2 nsew
rlabel metal3 2640 1460 2640 1460 0 g3
port 3 nsew
rlabel metal3 3640 1460 3640 1460 0 g4
port 4 nsew
rlabel metal3 3040 1460 3040 1460 0 n1a
port 5 nsew
rlabel metal3 3240 1460 3240 1460 0 n1
port 6 nsew
rlabel metal3 0 1460 0 1460 0 vss
port 7 nsew
<< end >>
