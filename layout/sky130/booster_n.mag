magic
tech sky130A
magscale 1 2
timestamp 1798070400
<< checkpaint >>
rect 340 4316 5538 4328
rect -960 2374 5538 4316
rect -960 1282 5602 2374
rect -846 -1260 5602 1282
<< nwell >>
rect 1236 1542 4642 3464
<< mvnmos >>
rect 358 2568 758 2968
rect 472 26 672 1026
rect 730 26 930 1026
rect 988 26 1188 1026
rect 1246 26 1446 1026
rect 1504 26 1704 1026
rect 1762 26 1962 1026
rect 2020 26 2220 1026
rect 2278 26 2478 1026
rect 2536 26 2736 1026
rect 2794 26 2994 1026
rect 3052 26 3252 1026
rect 3310 26 3510 1026
rect 3568 26 3768 1026
rect 3826 26 4026 1026
rect 4084 26 4284 1026
<< mvpmos >>
rect 1694 1968 2094 2968
rect 2152 1968 2552 2968
rect 2610 1968 3010 2968
rect 3068 1968 3468 2968
rect 3784 1968 4184 2968
<< mvndiff >>
rect 300 2956 358 2968
rect 300 2580 312 2956
rect 346 2580 358 2956
rect 300 2568 358 2580
rect 758 2956 816 2968
rect 758 2580 770 2956
rect 804 2580 816 2956
rect 758 2568 816 2580
rect 414 1014 472 1026
rect 414 38 426 1014
rect 460 38 472 1014
rect 414 26 472 38
rect 672 1014 730 1026
rect 672 38 684 1014
rect 718 38 730 1014
rect 672 26 730 38
rect 930 1014 988 1026
rect 930 38 942 1014
rect 976 38 988 1014
rect 930 26 988 38
rect 1188 1014 1246 1026
rect 1188 38 1200 1014
rect 1234 38 1246 1014
rect 1188 26 1246 38
rect 1446 1014 1504 1026
rect 1446 38 1458 1014
rect 1492 38 1504 1014
rect 1446 26 1504 38
rect 1704 1014 1762 1026
rect 1704 38 1716 1014
rect 1750 38 1762 1014
rect 1704 26 1762 38
rect 1962 1014 2020 1026
rect 1962 38 1974 1014
rect 2008 38 2020 1014
rect 1962 26 2020 38
rect 2220 1014 2278 1026
rect 2220 38 2232 1014
rect 2266 38 2278 1014
rect 2220 26 2278 38
rect 2478 1014 2536 1026
rect 2478 38 2490 1014
rect 2524 38 2536 1014
rect 2478 26 2536 38
rect 2736 1014 2794 1026
rect 2736 38 2748 1014
rect 2782 38 2794 1014
rect 2736 26 2794 38
rect 2994 1014 3052 1026
rect 2994 38 3006 1014
rect 3040 38 3052 1014
rect 2994 26 3052 38
rect 3252 1014 3310 1026
rect 3252 38 3264 1014
rect 3298 38 3310 1014
rect 3252 26 3310 38
rect 3510 1014 3568 1026
rect 3510 38 3522 1014
rect 3556 38 3568 1014
rect 3510 26 3568 38
rect 3768 1014 3826 1026
rect 3768 38 3780 1014
rect 3814 38 3826 1014
rect 3768 26 3826 38
rect 4026 1014 4084 1026
rect 4026 38 4038 1014
rect 4072 38 4084 1014
rect 4026 26 4084 38
rect 4284 1014 4342 1026
rect 4284 38 4296 1014
rect 4330 38 4342 1014
rect 4284 26 4342 38
<< mvpdiff >>
rect 1636 2956 1694 2968
rect 1636 1980 1648 2956
rect 1682 1980 1694 2956
rect 1636 1968 1694 1980
rect 2094 2956 2152 2968
rect 2094 1980 2106 2956
rect 2140 1980 2152 2956
rect 2094 1968 2152 1980
rect 2552 2956 2610 2968
rect 2552 1980 2564 2956
rect 2598 1980 2610 2956
rect 2552 1968 2610 1980
rect 3010 2956 3068 2968
rect 3010 1980 3022 2956
rect 3056 1980 3068 2956
rect 3010 1968 3068 1980
rect 3468 2956 3526 2968
rect 3468 1980 3480 2956
rect 3514 1980 3526 2956
rect 3468 1968 3526 1980
rect 3726 2956 3784 2968
rect 3726 1980 3738 2956
rect 3772 1980 3784 2956
rect 3726 1968 3784 1980
rect 4184 2956 4242 2968
rect 4184 1980 4196 2956
rect 4230 1980 4242 2956
rect 4184 1968 4242 1980
<< mvndiffc >>
rect 312 2580 346 2956
rect 770 2580 804 2956
rect 426 38 460 1014
rect 684 38 718 1014
rect 942 38 976 1014
rect 1200 38 1234 1014
rect 1458 38 1492 1014
rect 1716 38 1750 1014
rect 1974 38 2008 1014
rect 2232 38 2266 1014
rect 2490 38 2524 1014
rect 2748 38 2782 1014
rect 3006 38 3040 1014
rect 3264 38 3298 1014
rect 3522 38 3556 1014
rect 3780 38 3814 1014
rect 4038 38 4072 1014
rect 4296 38 4330 1014
<< mvpdiffc >>
rect 1648 1980 1682 2956
rect 2106 1980 2140 2956
rect 2564 1980 2598 2956
rect 3022 1980 3056 2956
rect 3480 1980 3514 2956
rect 3738 1980 3772 2956
rect 4196 1980 4230 2956
<< mvpsubdiff >>
rect 0 3248 1116 3364
rect 0 1538 116 3248
rect 150 3164 966 3214
rect 150 1622 200 3164
rect 916 1622 966 3164
rect 150 1572 966 1622
rect 1000 1538 1116 3248
rect 0 1422 1116 1538
rect 0 1306 4642 1422
rect 0 -184 116 1306
rect 150 1222 4492 1272
rect 150 -100 200 1222
rect 4442 -100 4492 1222
rect 150 -150 4492 -100
rect 4526 -184 4642 1306
rect 0 -300 4642 -184
<< mvnsubdiff >>
rect 1336 3248 4542 3364
rect 1336 1758 1452 3248
rect 1486 3164 4392 3214
rect 1486 1842 1536 3164
rect 4342 1842 4392 3164
rect 1486 1792 4392 1842
rect 4426 1758 4542 3248
rect 1336 1642 4542 1758
<< mvpsubdiffcont >>
rect 116 3214 1000 3248
rect 116 1572 150 3214
rect 966 1572 1000 3214
rect 116 1538 1000 1572
rect 116 1272 4526 1306
rect 116 -150 150 1272
rect 4492 -150 4526 1272
rect 116 -184 4526 -150
<< mvnsubdiffcont >>
rect 1452 3214 4426 3248
rect 1452 1792 1486 3214
rect 4392 1792 4426 3214
rect 1452 1758 4426 1792
<< poly >>
rect 358 3040 758 3056
rect 358 3006 374 3040
rect 742 3006 758 3040
rect 358 2968 758 3006
rect 358 2542 758 2568
rect 1694 3049 2094 3065
rect 1694 3015 1710 3049
rect 2078 3015 2094 3049
rect 1694 2968 2094 3015
rect 2152 3049 2552 3065
rect 2152 3015 2168 3049
rect 2536 3015 2552 3049
rect 2152 2968 2552 3015
rect 2610 3049 3010 3065
rect 2610 3015 2626 3049
rect 2994 3015 3010 3049
rect 2610 2968 3010 3015
rect 3068 3049 3468 3065
rect 3068 3015 3084 3049
rect 3452 3015 3468 3049
rect 3068 2968 3468 3015
rect 3784 3049 4184 3065
rect 3784 3015 3800 3049
rect 4168 3015 4184 3049
rect 3784 2968 4184 3015
rect 1694 1942 2094 1968
rect 2152 1942 2552 1968
rect 2610 1942 3010 1968
rect 3068 1942 3468 1968
rect 3784 1942 4184 1968
rect 472 1098 672 1114
rect 472 1064 488 1098
rect 656 1064 672 1098
rect 472 1026 672 1064
rect 730 1098 930 1114
rect 730 1064 746 1098
rect 914 1064 930 1098
rect 730 1026 930 1064
rect 988 1098 1188 1114
rect 988 1064 1004 1098
rect 1172 1064 1188 1098
rect 988 1026 1188 1064
rect 1246 1098 1446 1114
rect 1246 1064 1262 1098
rect 1430 1064 1446 1098
rect 1246 1026 1446 1064
rect 1504 1098 1704 1114
rect 1504 1064 1520 1098
rect 1688 1064 1704 1098
rect 1504 1026 1704 1064
rect 1762 1098 1962 1114
rect 1762 1064 1778 1098
rect 1946 1064 1962 1098
rect 1762 1026 1962 1064
rect 2020 1098 2220 1114
rect 2020 1064 2036 1098
rect 2204 1064 2220 1098
rect 2020 1026 2220 1064
rect 2278 1098 2478 1114
rect 2278 1064 2294 1098
rect 2462 1064 2478 1098
rect 2278 1026 2478 1064
rect 2536 1098 2736 1114
rect 2536 1064 2552 1098
rect 2720 1064 2736 1098
rect 2536 1026 2736 1064
rect 2794 1098 2994 1114
rect 2794 1064 2810 1098
rect 2978 1064 2994 1098
rect 2794 1026 2994 1064
rect 3052 1098 3252 1114
rect 3052 1064 3068 1098
rect 3236 1064 3252 1098
rect 3052 1026 3252 1064
rect 3310 1098 3510 1114
rect 3310 1064 3326 1098
rect 3494 1064 3510 1098
rect 3310 1026 3510 1064
rect 3568 1098 3768 1114
rect 3568 1064 3584 1098
rect 3752 1064 3768 1098
rect 3568 1026 3768 1064
rect 3826 1098 4026 1114
rect 3826 1064 3842 1098
rect 4010 1064 4026 1098
rect 3826 1026 4026 1064
rect 4084 1098 4284 1114
rect 4084 1064 4100 1098
rect 4268 1064 4284 1098
rect 4084 1026 4284 1064
rect 472 0 672 26
rect 730 0 930 26
rect 988 0 1188 26
rect 1246 0 1446 26
rect 1504 0 1704 26
rect 1762 0 1962 26
rect 2020 0 2220 26
rect 2278 0 2478 26
rect 2536 0 2736 26
rect 2794 0 2994 26
rect 3052 0 3252 26
rect 3310 0 3510 26
rect 3568 0 3768 26
rect 3826 0 4026 26
rect 4084 0 4284 26
<< polycont >>
rect 374 3006 742 3040
rect 1710 3015 2078 3049
rect 2168 3015 2536 3049
rect 2626 3015 2994 3049
rect 3084 3015 3452 3049
rect 3800 3015 4168 3049
rect 488 1064 656 1098
rect 746 1064 914 1098
rect 1004 1064 1172 1098
rect 1262 1064 1430 1098
rect 1520 1064 1688 1098
rect 1778 1064 1946 1098
rect 2036 1064 2204 1098
rect 2294 1064 2462 1098
rect 2552 1064 2720 1098
rect 2810 1064 2978 1098
rect 3068 1064 3236 1098
rect 3326 1064 3494 1098
rect 3584 1064 3752 1098
rect 3842 1064 4010 1098
rect 4100 1064 4268 1098
<< locali >>
rect 20 3324 1096 3344
rect 20 1462 40 3324
rect 74 3248 1042 3290
rect 74 1538 116 3248
rect 150 3184 966 3214
rect 150 1602 180 3184
rect 358 3006 374 3040
rect 742 3006 758 3040
rect 312 2956 346 2972
rect 312 2564 346 2580
rect 770 2956 804 2972
rect 770 2564 804 2580
rect 936 1602 966 3184
rect 150 1572 966 1602
rect 1000 1538 1042 3248
rect 74 1496 1042 1538
rect 1076 1462 1096 3324
rect 1356 3324 4522 3344
rect 1356 1682 1376 3324
rect 1410 3248 4468 3290
rect 1410 1758 1452 3248
rect 1486 3184 4392 3214
rect 1486 1822 1516 3184
rect 1694 3015 1710 3049
rect 2078 3015 2094 3049
rect 2152 3015 2168 3049
rect 2536 3015 2552 3049
rect 2610 3015 2626 3049
rect 2994 3015 3010 3049
rect 3068 3015 3084 3049
rect 3452 3015 3468 3049
rect 3784 3015 3800 3049
rect 4168 3015 4184 3049
rect 1648 2956 1682 2972
rect 1648 1964 1682 1980
rect 2106 2956 2140 2972
rect 2106 1964 2140 1980
rect 2564 2956 2598 2972
rect 2564 1964 2598 1980
rect 3022 2956 3056 2972
rect 3022 1964 3056 1980
rect 3480 2956 3514 2972
rect 3480 1964 3514 1980
rect 3738 2956 3772 2972
rect 3738 1964 3772 1980
rect 4196 2956 4230 2972
rect 4196 1964 4230 1980
rect 4362 1822 4392 3184
rect 1486 1792 4392 1822
rect 4426 1758 4468 3248
rect 1410 1716 4468 1758
rect 4502 1682 4522 3324
rect 1356 1662 4522 1682
rect 20 1442 1096 1462
rect 20 1382 4622 1402
rect 20 -260 40 1382
rect 74 1306 4568 1348
rect 74 -184 116 1306
rect 150 1242 4492 1272
rect 150 -120 180 1242
rect 472 1064 488 1098
rect 656 1064 672 1098
rect 730 1064 746 1098
rect 914 1064 930 1098
rect 988 1064 1004 1098
rect 1172 1064 1188 1098
rect 1246 1064 1262 1098
rect 1430 1064 1446 1098
rect 1504 1064 1520 1098
rect 1688 1064 1704 1098
rect 1762 1064 1778 1098
rect 1946 1064 1962 1098
rect 2020 1064 2036 1098
rect 2204 1064 2220 1098
rect 2278 1064 2294 1098
rect 2462 1064 2478 1098
rect 2536 1064 2552 1098
rect 2720 1064 2736 1098
rect 2794 1064 2810 1098
rect 2978 1064 2994 1098
rect 3052 1064 3068 1098
rect 3236 1064 3252 1098
rect 3310 1064 3326 1098
rect 3494 1064 3510 1098
rect 3568 1064 3584 1098
rect 3752 1064 3768 1098
rect 3826 1064 3842 1098
rect 4010 1064 4026 1098
rect 4084 1064 4100 1098
rect 4268 1064 4284 1098
rect 426 1014 460 1030
rect 426 22 460 38
rect 684 1014 718 1030
rect 684 22 718 38
rect 942 1014 976 1030
rect 942 22 976 38
rect 1200 1014 1234 1030
rect 1200 22 1234 38
rect 1458 1014 1492 1030
rect 1458 22 1492 38
rect 1716 1014 1750 1030
rect 1716 22 1750 38
rect 1974 1014 2008 1030
rect 1974 22 2008 38
rect 2232 1014 2266 1030
rect 2232 22 2266 38
rect 2490 1014 2524 1030
rect 2490 22 2524 38
rect 2748 1014 2782 1030
rect 2748 22 2782 38
rect 3006 1014 3040 1030
rect 3006 22 3040 38
rect 3264 1014 3298 1030
rect 3264 22 3298 38
rect 3522 1014 3556 1030
rect 3522 22 3556 38
rect 3780 1014 3814 1030
rect 3780 22 3814 38
rect 4038 1014 4072 1030
rect 4038 22 4072 38
rect 4296 1014 4330 1030
rect 4296 22 4330 38
rect 4462 -120 4492 1242
rect 150 -150 4492 -120
rect 4526 -184 4568 1306
rect 74 -226 4568 -184
rect 4602 -260 4622 1382
rect 20 -280 4622 -260
<< viali >>
rect 40 3290 1076 3324
rect 40 1496 74 3290
rect 374 3006 742 3040
rect 312 2580 346 2956
rect 770 2580 804 2956
rect 1042 1496 1076 3290
rect 40 1462 1076 1496
rect 1376 3290 4502 3324
rect 1376 1716 1410 3290
rect 1710 3015 2078 3049
rect 2168 3015 2536 3049
rect 2626 3015 2994 3049
rect 3084 3015 3452 3049
rect 3800 3015 4168 3049
rect 1648 1980 1682 2956
rect 2106 1980 2140 2956
rect 2564 1980 2598 2956
rect 3022 1980 3056 2956
rect 3480 1980 3514 2956
rect 3738 1980 3772 2956
rect 4196 1980 4230 2956
rect 4468 1716 4502 3290
rect 1376 1682 4502 1716
rect 40 1348 4602 1382
rect 40 -226 74 1348
rect 488 1064 656 1098
rect 746 1064 914 1098
rect 1004 1064 1172 1098
rect 1262 1064 1430 1098
rect 1520 1064 1688 1098
rect 1778 1064 1946 1098
rect 2036 1064 2204 1098
rect 2294 1064 2462 1098
rect 2552 1064 2720 1098
rect 2810 1064 2978 1098
rect 3068 1064 3236 1098
rect 3326 1064 3494 1098
rect 3584 1064 3752 1098
rect 3842 1064 4010 1098
rect 4100 1064 4268 1098
rect 426 38 460 1014
rect 684 38 718 1014
rect 942 38 976 1014
rect 1200 38 1234 1014
rect 1458 38 1492 1014
rect 1716 38 1750 1014
rect 1974 38 2008 1014
rect 2232 38 2266 1014
rect 2490 38 2524 1014
rect 2748 38 2782 1014
rect 3006 38 3040 1014
rect 3264 38 3298 1014
rect 3522 38 3556 1014
rect 3780 38 3814 1014
rect 4038 38 4072 1014
rect 4296 38 4330 1014
rect 4568 -226 4602 1348
rect 40 -260 4602 -226
<< metal1 >>
rect 20 3330 1096 3344
rect 20 3324 810 3330
rect 862 3324 1096 3330
rect 20 1462 40 3324
rect 74 3278 810 3290
rect 862 3278 1042 3290
rect 74 3264 1042 3278
rect 74 1522 100 3264
rect 362 3058 754 3064
rect 362 3040 532 3058
rect 584 3040 754 3058
rect 362 3006 374 3040
rect 742 3006 754 3040
rect 362 3000 754 3006
rect 306 2956 352 2968
rect 306 2680 312 2956
rect 297 2674 312 2680
rect 346 2680 352 2956
rect 764 2956 810 2968
rect 764 2920 770 2956
rect 755 2914 770 2920
rect 804 2920 810 2956
rect 804 2914 819 2920
rect 755 2862 761 2914
rect 813 2862 819 2914
rect 755 2856 770 2862
rect 346 2674 361 2680
rect 297 2622 303 2674
rect 355 2622 361 2674
rect 297 2616 312 2622
rect 306 2580 312 2616
rect 346 2616 361 2622
rect 346 2580 352 2616
rect 306 2568 352 2580
rect 764 2580 770 2856
rect 804 2856 819 2862
rect 804 2580 810 2856
rect 764 2568 810 2580
rect 1016 1522 1042 3264
rect 74 1496 1042 1522
rect 1076 1462 1096 3324
rect 1356 3330 4522 3344
rect 1356 3324 2913 3330
rect 2965 3324 4522 3330
rect 1356 1682 1376 3324
rect 1410 3278 2913 3290
rect 2965 3278 4468 3290
rect 1410 3264 4468 3278
rect 1410 1742 1436 3264
rect 1698 3058 4180 3064
rect 1698 3049 4122 3058
rect 1698 3015 1710 3049
rect 2078 3015 2168 3049
rect 2536 3015 2626 3049
rect 2994 3015 3084 3049
rect 3452 3015 3800 3049
rect 1698 3006 4122 3015
rect 4174 3006 4180 3058
rect 1698 3000 4180 3006
rect 1642 2956 1688 2968
rect 1642 1980 1648 2956
rect 1682 1980 1688 2956
rect 2100 2956 2146 2968
rect 2100 2920 2106 2956
rect 2091 2914 2106 2920
rect 2140 2920 2146 2956
rect 2558 2956 2604 2968
rect 2140 2914 2155 2920
rect 2091 2862 2097 2914
rect 2149 2862 2155 2914
rect 2091 2856 2106 2862
rect 1642 1742 1688 1980
rect 2100 1980 2106 2856
rect 2140 2856 2155 2862
rect 2140 1980 2146 2856
rect 2100 1968 2146 1980
rect 2558 1980 2564 2956
rect 2598 1980 2604 2956
rect 3016 2956 3062 2968
rect 3016 2920 3022 2956
rect 3007 2914 3022 2920
rect 3056 2920 3062 2956
rect 3474 2956 3520 2968
rect 3056 2914 3071 2920
rect 3007 2862 3013 2914
rect 3065 2862 3071 2914
rect 3007 2856 3022 2862
rect 2558 1742 2604 1980
rect 3016 1980 3022 2856
rect 3056 2856 3071 2862
rect 3056 1980 3062 2856
rect 3016 1968 3062 1980
rect 3474 1980 3480 2956
rect 3514 1980 3520 2956
rect 3474 1742 3520 1980
rect 3732 2956 3778 2968
rect 3732 1980 3738 2956
rect 3772 1980 3778 2956
rect 4190 2956 4236 2968
rect 4190 2920 4196 2956
rect 4181 2914 4196 2920
rect 4230 2920 4236 2956
rect 4230 2914 4245 2920
rect 4181 2862 4187 2914
rect 4239 2862 4245 2914
rect 4181 2856 4196 2862
rect 3732 1742 3778 1980
rect 4190 1980 4196 2856
rect 4230 2856 4245 2862
rect 4230 1980 4236 2856
rect 4190 1968 4236 1980
rect 4442 1742 4468 3264
rect 1410 1716 4468 1742
rect 4502 1682 4522 3324
rect 1356 1662 4522 1682
rect 20 1402 1096 1462
rect 20 1382 4622 1402
rect 20 -260 40 1382
rect 74 1322 4568 1348
rect 74 -200 100 1322
rect 420 1116 4336 1122
rect 420 1098 4187 1116
rect 4239 1098 4336 1116
rect 420 1064 488 1098
rect 656 1064 746 1098
rect 914 1064 1004 1098
rect 1172 1064 1262 1098
rect 1430 1064 1520 1098
rect 1688 1064 1778 1098
rect 1946 1064 2036 1098
rect 2204 1064 2294 1098
rect 2462 1064 2552 1098
rect 2720 1064 2810 1098
rect 2978 1064 3068 1098
rect 3236 1064 3326 1098
rect 3494 1064 3584 1098
rect 3752 1064 3842 1098
rect 4010 1064 4100 1098
rect 4268 1064 4336 1098
rect 420 1058 4336 1064
rect 420 1014 466 1026
rect 420 138 426 1014
rect 411 132 426 138
rect 460 138 466 1014
rect 678 1014 724 1058
rect 460 132 475 138
rect 411 80 417 132
rect 469 80 475 132
rect 411 74 426 80
rect 420 38 426 74
rect 460 74 475 80
rect 460 38 466 74
rect 420 26 466 38
rect 678 38 684 1014
rect 718 38 724 1014
rect 936 1014 982 1026
rect 936 138 942 1014
rect 927 132 942 138
rect 976 138 982 1014
rect 1194 1014 1240 1058
rect 976 132 991 138
rect 927 80 933 132
rect 985 80 991 132
rect 927 74 942 80
rect 678 26 724 38
rect 936 38 942 74
rect 976 74 991 80
rect 976 38 982 74
rect 936 26 982 38
rect 1194 38 1200 1014
rect 1234 38 1240 1014
rect 1452 1014 1498 1026
rect 1452 138 1458 1014
rect 1443 132 1458 138
rect 1492 138 1498 1014
rect 1710 1014 1756 1058
rect 1492 132 1507 138
rect 1443 80 1449 132
rect 1501 80 1507 132
rect 1443 74 1458 80
rect 1194 26 1240 38
rect 1452 38 1458 74
rect 1492 74 1507 80
rect 1492 38 1498 74
rect 1452 26 1498 38
rect 1710 38 1716 1014
rect 1750 38 1756 1014
rect 1968 1014 2014 1026
rect 1968 138 1974 1014
rect 1959 132 1974 138
rect 2008 138 2014 1014
rect 2226 1014 2272 1058
rect 2008 132 2023 138
rect 1959 80 1965 132
rect 2017 80 2023 132
rect 1959 74 1974 80
rect 1710 26 1756 38
rect 1968 38 1974 74
rect 2008 74 2023 80
rect 2008 38 2014 74
rect 1968 26 2014 38
rect 2226 38 2232 1014
rect 2266 38 2272 1014
rect 2484 1014 2530 1026
rect 2484 138 2490 1014
rect 2475 132 2490 138
rect 2524 138 2530 1014
rect 2742 1014 2788 1058
rect 2524 132 2539 138
rect 2475 80 2481 132
rect 2533 80 2539 132
rect 2475 74 2490 80
rect 2226 26 2272 38
rect 2484 38 2490 74
rect 2524 74 2539 80
rect 2524 38 2530 74
rect 2484 26 2530 38
rect 2742 38 2748 1014
rect 2782 38 2788 1014
rect 3000 1014 3046 1026
rect 3000 138 3006 1014
rect 2991 132 3006 138
rect 3040 138 3046 1014
rect 3258 1014 3304 1058
rect 3040 132 3055 138
rect 2991 80 2997 132
rect 3049 80 3055 132
rect 2991 74 3006 80
rect 2742 26 2788 38
rect 3000 38 3006 74
rect 3040 74 3055 80
rect 3040 38 3046 74
rect 3000 26 3046 38
rect 3258 38 3264 1014
rect 3298 38 3304 1014
rect 3516 1014 3562 1026
rect 3516 138 3522 1014
rect 3507 132 3522 138
rect 3556 138 3562 1014
rect 3774 1014 3820 1058
rect 3556 132 3571 138
rect 3507 80 3513 132
rect 3565 80 3571 132
rect 3507 74 3522 80
rect 3258 26 3304 38
rect 3516 38 3522 74
rect 3556 74 3571 80
rect 3556 38 3562 74
rect 3516 26 3562 38
rect 3774 38 3780 1014
rect 3814 38 3820 1014
rect 4032 1014 4078 1026
rect 4032 138 4038 1014
rect 4023 132 4038 138
rect 4072 138 4078 1014
rect 4290 1014 4336 1058
rect 4072 132 4087 138
rect 4023 80 4029 132
rect 4081 80 4087 132
rect 4023 74 4038 80
rect 3774 26 3820 38
rect 4032 38 4038 74
rect 4072 74 4087 80
rect 4072 38 4078 74
rect 4032 26 4078 38
rect 4290 38 4296 1014
rect 4330 38 4336 1014
rect 4290 26 4336 38
rect 4542 -200 4568 1322
rect 74 -226 4568 -200
rect 4602 -260 4622 1382
rect 20 -280 4622 -260
<< via1 >>
rect 810 3324 862 3330
rect 810 3290 862 3324
rect 810 3278 862 3290
rect 532 3040 584 3058
rect 532 3006 584 3040
rect 761 2862 770 2914
rect 770 2862 804 2914
rect 804 2862 813 2914
rect 303 2622 312 2674
rect 312 2622 346 2674
rect 346 2622 355 2674
rect 2913 3324 2965 3330
rect 2913 3290 2965 3324
rect 2913 3278 2965 3290
rect 4122 3049 4174 3058
rect 4122 3015 4168 3049
rect 4168 3015 4174 3049
rect 4122 3006 4174 3015
rect 2097 2862 2106 2914
rect 2106 2862 2140 2914
rect 2140 2862 2149 2914
rect 3013 2862 3022 2914
rect 3022 2862 3056 2914
rect 3056 2862 3065 2914
rect 4187 2862 4196 2914
rect 4196 2862 4230 2914
rect 4230 2862 4239 2914
rect 4187 1098 4239 1116
rect 4187 1064 4239 1098
rect 417 80 426 132
rect 426 80 460 132
rect 460 80 469 132
rect 933 80 942 132
rect 942 80 976 132
rect 976 80 985 132
rect 1449 80 1458 132
rect 1458 80 1492 132
rect 1492 80 1501 132
rect 1965 80 1974 132
rect 1974 80 2008 132
rect 2008 80 2017 132
rect 2481 80 2490 132
rect 2490 80 2524 132
rect 2524 80 2533 132
rect 2997 80 3006 132
rect 3006 80 3040 132
rect 3040 80 3049 132
rect 3513 80 3522 132
rect 3522 80 3556 132
rect 3556 80 3565 132
rect 4029 80 4038 132
rect 4038 80 4072 132
rect 4072 80 4081 132
<< metal2 >>
rect 796 3332 876 3344
rect 796 3276 808 3332
rect 864 3276 876 3332
rect 796 3264 876 3276
rect 2899 3332 2979 3344
rect 2899 3276 2911 3332
rect 2967 3276 2979 3332
rect 2899 3264 2979 3276
rect 518 3060 598 3072
rect 4148 3064 4642 3072
rect 518 3004 530 3060
rect 586 3004 598 3060
rect 518 2992 598 3004
rect 4116 3060 4642 3064
rect 4116 3058 4494 3060
rect 4116 3006 4122 3058
rect 4174 3006 4494 3058
rect 4116 3004 4494 3006
rect 4550 3004 4642 3060
rect 4116 3000 4642 3004
rect 4148 2992 4642 3000
rect 787 2920 3039 2928
rect 755 2916 3071 2920
rect 755 2914 2095 2916
rect 2151 2914 3071 2916
rect 755 2862 761 2914
rect 813 2862 2095 2914
rect 2151 2862 3013 2914
rect 3065 2862 3071 2914
rect 755 2860 2095 2862
rect 2151 2860 3071 2862
rect 755 2856 3071 2860
rect 4173 2916 4253 2928
rect 4173 2860 4185 2916
rect 4241 2860 4253 2916
rect 787 2848 3039 2856
rect 4173 2848 4253 2860
rect 0 2680 329 2688
rect 0 2676 361 2680
rect 0 2620 212 2676
rect 268 2674 361 2676
rect 268 2622 303 2674
rect 355 2622 361 2674
rect 268 2620 361 2622
rect 0 2616 361 2620
rect 0 2608 329 2616
rect 4173 1118 4253 1130
rect 4173 1062 4185 1118
rect 4241 1062 4253 1118
rect 4173 1050 4253 1062
rect 0 138 4055 146
rect 0 134 4087 138
rect 0 78 52 134
rect 108 132 4087 134
rect 108 80 417 132
rect 469 80 933 132
rect 985 80 1449 132
rect 1501 80 1965 132
rect 2017 80 2481 132
rect 2533 80 2997 132
rect 3049 80 3513 132
rect 3565 80 4029 132
rect 4081 80 4087 132
rect 108 78 4087 80
rect 0 74 4087 78
rect 0 66 4055 74
<< via2 >>
rect 808 3330 864 3332
rect 808 3278 810 3330
rect 810 3278 862 3330
rect 862 3278 864 3330
rect 808 3276 864 3278
rect 2911 3330 2967 3332
rect 2911 3278 2913 3330
rect 2913 3278 2965 3330
rect 2965 3278 2967 3330
rect 2911 3276 2967 3278
rect 530 3058 586 3060
rect 530 3006 532 3058
rect 532 3006 584 3058
rect 584 3006 586 3058
rect 530 3004 586 3006
rect 4494 3004 4550 3060
rect 2095 2914 2151 2916
rect 2095 2862 2097 2914
rect 2097 2862 2149 2914
rect 2149 2862 2151 2914
rect 2095 2860 2151 2862
rect 4185 2914 4241 2916
rect 4185 2862 4187 2914
rect 4187 2862 4239 2914
rect 4239 2862 4241 2914
rect 4185 2860 4241 2862
rect 212 2620 268 2676
rect 4185 1116 4241 1118
rect 4185 1064 4187 1116
rect 4187 1064 4239 1116
rect 4239 1064 4241 1116
rect 4185 1062 4241 1064
rect 52 78 108 134
<< metal3 >>
rect 30 134 130 3464
rect 190 2676 290 3464
rect 508 3060 608 3464
rect 786 3332 886 3464
rect 786 3276 808 3332
rect 864 3276 886 3332
rect 786 3254 886 3276
rect 508 3004 530 3060
rect 586 3004 608 3060
rect 508 2982 608 3004
rect 2073 2916 2173 3464
rect 2889 3332 2989 3464
rect 2889 3276 2911 3332
rect 2967 3276 2989 3332
rect 2889 3254 2989 3276
rect 2073 2860 2095 2916
rect 2151 2860 2173 2916
rect 2073 2838 2173 2860
rect 4163 2916 4263 3464
rect 4472 3060 4572 3464
rect 4472 3004 4494 3060
rect 4550 3004 4572 3060
rect 4472 2982 4572 3004
rect 4163 2860 4185 2916
rect 4241 2860 4263 2916
rect 190 2620 212 2676
rect 268 2620 290 2676
rect 190 2598 290 2620
rect 4163 1118 4263 2860
rect 4163 1062 4185 1118
rect 4241 1062 4263 1118
rect 4163 1040 4263 1062
rect 30 78 52 134
rect 108 78 130 134
rect 30 56 130 78
<< labels >>
rlabel metal3 2123 3414 2123 3414 0 out
port 1 nsew
rlabel metal3 558 3414 558 3414 0 gate
port 2 nsew
rlabel metal3 4213 3414 4213 3414 0 shift
port 3 nsew
rlabel metal3 80 3414 80 3414 0 node
port 4 nsew
rlabel metal3 240 3414 240 3414 0 tail
port 5 nsew
rlabel metal3 4522 3414 4522 3414 0 vbp
port 6 nsew
rlabel metal3 2939 3414 2939 3414 0 vdd
port 7 nsew
rlabel metal3 836 3414 836 3414 0 vss
port 8 nsew
<< end >>
