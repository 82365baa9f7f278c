magic
tech sky130A
magscale 1 2
timestamp 1798070400
<< checkpaint >>
rect -1296 1104 4412 4186
rect -1260 -1260 3350 1104
<< nwell >>
rect -600 1700 3600 3400
<< mvnmos >>
rect 58 26 658 1026
rect 1058 26 1258 1026
rect 1316 26 1516 1026
rect 1574 26 1774 1026
rect 1832 26 2032 1026
<< mvpmos >>
rect 58 2426 458 2826
rect 516 2426 916 2826
rect 974 2426 1374 2826
rect 1432 2426 1832 2826
rect 1890 2426 2290 2826
rect 2658 2426 3058 2826
<< mvndiff >>
rect 0 1014 58 1026
rect 0 38 12 1014
rect 46 38 58 1014
rect 0 26 58 38
rect 658 1014 716 1026
rect 658 38 670 1014
rect 704 38 716 1014
rect 658 26 716 38
rect 1000 1014 1058 1026
rect 1000 38 1012 1014
rect 1046 38 1058 1014
rect 1000 26 1058 38
rect 1258 1014 1316 1026
rect 1258 38 1270 1014
rect 1304 38 1316 1014
rect 1258 26 1316 38
rect 1516 1014 1574 1026
rect 1516 38 1528 1014
rect 1562 38 1574 1014
rect 1516 26 1574 38
rect 1774 1014 1832 1026
rect 1774 38 1786 1014
rect 1820 38 1832 1014
rect 1774 26 1832 38
rect 2032 1014 2090 1026
rect 2032 38 2044 1014
rect 2078 38 2090 1014
rect 2032 26 2090 38
<< mvpdiff >>
rect 0 2814 58 2826
rect 0 2438 12 2814
rect 46 2438 58 2814
rect 0 2426 58 2438
rect 458 2814 516 2826
rect 458 2438 470 2814
rect 504 2438 516 2814
rect 458 2426 516 2438
rect 916 2814 974 2826
rect 916 2438 928 2814
rect 962 2438 974 2814
rect 916 2426 974 2438
rect 1374 2814 1432 2826
rect 1374 2438 1386 2814
rect 1420 2438 1432 2814
rect 1374 2426 1432 2438
rect 1832 2814 1890 2826
rect 1832 2438 1844 2814
rect 1878 2438 1890 2814
rect 1832 2426 1890 2438
rect 2290 2814 2348 2826
rect 2290 2438 2302 2814
rect 2336 2438 2348 2814
rect 2290 2426 2348 2438
rect 2600 2814 2658 2826
rect 2600 2438 2612 2814
rect 2646 2438 2658 2814
rect 2600 2426 2658 2438
rect 3058 2814 3116 2826
rect 3058 2438 3070 2814
rect 3104 2438 3116 2814
rect 3058 2426 3116 2438
<< mvndiffc >>
rect 12 38 46 1014
rect 670 38 704 1014
rect 1012 38 1046 1014
rect 1270 38 1304 1014
rect 1528 38 1562 1014
rect 1786 38 1820 1014
rect 2044 38 2078 1014
<< mvpdiffc >>
rect 12 2438 46 2814
rect 470 2438 504 2814
rect 928 2438 962 2814
rect 1386 2438 1420 2814
rect 1844 2438 1878 2814
rect 2302 2438 2336 2814
rect 2612 2438 2646 2814
rect 3070 2438 3104 2814
<< mvpsubdiff >>
rect -500 1384 3500 1500
rect -500 -384 -384 1384
rect -350 1300 3350 1350
rect -350 -300 -300 1300
rect 3300 -300 3350 1300
rect -350 -350 3350 -300
rect 3384 -384 3500 1384
rect -500 -500 3500 -384
<< mvnsubdiff >>
rect -500 3184 3500 3300
rect -500 1916 -384 3184
rect -350 3100 3350 3150
rect -350 2000 -300 3100
rect 3300 2000 3350 3100
rect -350 1950 3350 2000
rect 3384 1916 3500 3184
rect -500 1800 3500 1916
<< mvpsubdiffcont >>
rect -384 1350 3384 1384
rect -384 -350 -350 1350
rect 3350 -350 3384 1350
rect -384 -384 3384 -350
<< mvnsubdiffcont >>
rect -384 3150 3384 3184
rect -384 1950 -350 3150
rect 3350 1950 3384 3150
rect -384 1916 3384 1950
<< poly >>
rect 58 2907 458 2923
rect 58 2873 74 2907
rect 442 2873 458 2907
rect 58 2826 458 2873
rect 516 2907 916 2923
rect 516 2873 532 2907
rect 900 2873 916 2907
rect 516 2826 916 2873
rect 974 2907 1374 2923
rect 974 2873 990 2907
rect 1358 2873 1374 2907
rect 974 2826 1374 2873
rect 1432 2907 1832 2923
rect 1432 2873 1448 2907
rect 1816 2873 1832 2907
rect 1432 2826 1832 2873
rect 1890 2907 2290 2923
rect 1890 2873 1906 2907
rect 2274 2873 2290 2907
rect 1890 2826 2290 2873
rect 2658 2907 3058 2923
rect 2658 2873 2674 2907
rect 3042 2873 3058 2907
rect 2658 2826 3058 2873
rect 58 2400 458 2426
rect 516 2400 916 2426
rect 974 2400 1374 2426
rect 1432 2400 1832 2426
rect 1890 2400 2290 2426
rect 2658 2400 3058 2426
rect 58 1098 658 1114
rect 58 1064 74 1098
rect 642 1064 658 1098
rect 58 1026 658 1064
rect 1058 1098 1258 1114
rect 1058 1064 1074 1098
rect 1242 1064 1258 1098
rect 1058 1026 1258 1064
rect 1316 1098 1516 1114
rect 1316 1064 1332 1098
rect 1500 1064 1516 1098
rect 1316 1026 1516 1064
rect 1574 1098 1774 1114
rect 1574 1064 1590 1098
rect 1758 1064 1774 1098
rect 1574 1026 1774 1064
rect 1832 1098 2032 1114
rect 1832 1064 1848 1098
rect 2016 1064 2032 1098
rect 1832 1026 2032 1064
rect 58 0 658 26
rect 1058 0 1258 26
rect 1316 0 1516 26
rect 1574 0 1774 26
rect 1832 0 2032 26
<< polycont >>
rect 74 2873 442 2907
rect 532 2873 900 2907
rect 990 2873 1358 2907
rect 1448 2873 1816 2907
rect 1906 2873 2274 2907
rect 2674 2873 3042 2907
rect 74 1064 642 1098
rect 1074 1064 1242 1098
rect 1332 1064 1500 1098
rect 1590 1064 1758 1098
rect 1848 1064 2016 1098
<< locali >>
rect -480 3260 3480 3280
rect -480 1840 -460 3260
rect -426 3184 3426 3226
rect -426 1916 -384 3184
rect -350 3120 3350 3150
rect -350 1980 -320 3120
rect 58 2873 74 2907
rect 442 2873 458 2907
rect 516 2873 532 2907
rect 900 2873 916 2907
rect 974 2873 990 2907
rect 1358 2873 1374 2907
rect 1432 2873 1448 2907
rect 1816 2873 1832 2907
rect 1890 2873 1906 2907
rect 2274 2873 2290 2907
rect 2658 2873 2674 2907
rect 3042 2873 3058 2907
rect 12 2814 46 2830
rect 12 2422 46 2438
rect 470 2814 504 2830
rect 470 2422 504 2438
rect 928 2814 962 2830
rect 928 2422 962 2438
rect 1386 2814 1420 2830
rect 1386 2422 1420 2438
rect 1844 2814 1878 2830
rect 1844 2422 1878 2438
rect 2302 2814 2336 2830
rect 2302 2422 2336 2438
rect 2612 2814 2646 2830
rect 2612 2422 2646 2438
rect 3070 2814 3104 2830
rect 3070 2422 3104 2438
rect 3320 1980 3350 3120
rect -350 1950 3350 1980
rect 3384 1916 3426 3184
rect -426 1874 3426 1916
rect 3460 1840 3480 3260
rect -480 1820 3480 1840
rect -480 1460 3480 1480
rect -480 -460 -460 1460
rect -426 1384 3426 1426
rect -426 -384 -384 1384
rect -350 1320 3350 1350
rect -350 -320 -320 1320
rect 58 1064 74 1098
rect 642 1064 658 1098
rect 1058 1064 1074 1098
rect 1242 1064 1258 1098
rect 1316 1064 1332 1098
rect 1500 1064 1516 1098
rect 1574 1064 1590 1098
rect 1758 1064 1774 1098
rect 1832 1064 1848 1098
rect 2016 1064 2032 1098
rect 12 1014 46 1030
rect 12 22 46 38
rect 670 1014 704 1030
rect 670 22 704 38
rect 1012 1014 1046 1030
rect 1012 22 1046 38
rect 1270 1014 1304 1030
rect 1270 22 1304 38
rect 1528 1014 1562 1030
rect 1528 22 1562 38
rect 1786 1014 1820 1030
rect 1786 22 1820 38
rect 2044 1014 2078 1030
rect 2044 22 2078 38
rect 3320 -320 3350 1320
rect -350 -350 3350 -320
rect 3384 -384 3426 1384
rect -426 -426 3426 -384
rect 3460 -460 3480 1460
rect -480 -480 3480 -460
<< viali >>
rect -460 3226 3460 3260
rect -460 1874 -426 3226
rect 74 2873 442 2907
rect 532 2873 900 2907
rect 990 2873 1358 2907
rect 1448 2873 1816 2907
rect 1906 2873 2274 2907
rect 2674 2873 3042 2907
rect 12 2438 46 2814
rect 470 2438 504 2814
rect 928 2438 962 2814
rect 1386 2438 1420 2814
rect 1844 2438 1878 2814
rect 2302 2438 2336 2814
rect 2612 2438 2646 2814
rect 3070 2438 3104 2814
rect 3426 1874 3460 3226
rect -460 1840 3460 1874
rect -460 1426 3460 1460
rect -460 -426 -426 1426
rect 74 1064 642 1098
rect 1074 1064 1242 1098
rect 1332 1064 1500 1098
rect 1590 1064 1758 1098
rect 1848 1064 2016 1098
rect 12 38 46 1014
rect 670 38 704 1014
rect 1012 38 1046 1014
rect 1270 38 1304 1014
rect 1528 38 1562 1014
rect 1786 38 1820 1014
rect 2044 38 2078 1014
rect 3426 -426 3460 1426
rect -460 -460 3460 -426
<< metal1 >>
rect -480 3260 3480 3280
rect -480 2526 -460 3260
rect -426 3200 3426 3226
rect -426 2526 -400 3200
rect 6 2916 3054 2922
rect 6 2907 94 2916
rect 146 2907 3054 2916
rect 6 2873 74 2907
rect 442 2873 532 2907
rect 900 2873 990 2907
rect 1358 2873 1448 2907
rect 1816 2873 1906 2907
rect 2274 2873 2674 2907
rect 3042 2873 3054 2907
rect 6 2864 94 2873
rect 146 2864 3054 2873
rect 6 2858 3054 2864
rect 6 2814 52 2826
rect 6 2532 12 2814
rect -480 2474 -466 2526
rect -414 2474 -400 2526
rect -480 1840 -460 2474
rect -426 1900 -400 2474
rect -3 2526 12 2532
rect 46 2532 52 2814
rect 464 2814 510 2826
rect 464 2752 470 2814
rect 455 2746 470 2752
rect 504 2752 510 2814
rect 922 2814 968 2826
rect 504 2746 519 2752
rect 455 2694 461 2746
rect 513 2694 519 2746
rect 455 2688 470 2694
rect 46 2526 61 2532
rect -3 2474 3 2526
rect 55 2474 61 2526
rect -3 2468 12 2474
rect 6 2438 12 2468
rect 46 2468 61 2474
rect 46 2438 52 2468
rect 6 2426 52 2438
rect 464 2438 470 2688
rect 504 2688 519 2694
rect 504 2438 510 2688
rect 922 2532 928 2814
rect 913 2526 928 2532
rect 962 2532 968 2814
rect 1380 2814 1426 2826
rect 1380 2752 1386 2814
rect 1371 2746 1386 2752
rect 1420 2752 1426 2814
rect 1838 2814 1884 2826
rect 1420 2746 1435 2752
rect 1371 2694 1377 2746
rect 1429 2694 1435 2746
rect 1371 2688 1386 2694
rect 962 2526 977 2532
rect 913 2474 919 2526
rect 971 2474 977 2526
rect 913 2468 928 2474
rect 464 2426 510 2438
rect 922 2438 928 2468
rect 962 2468 977 2474
rect 962 2438 968 2468
rect 922 2426 968 2438
rect 1380 2438 1386 2688
rect 1420 2688 1435 2694
rect 1420 2438 1426 2688
rect 1838 2532 1844 2814
rect 1829 2526 1844 2532
rect 1878 2532 1884 2814
rect 2296 2814 2342 2826
rect 2296 2752 2302 2814
rect 2287 2746 2302 2752
rect 2336 2752 2342 2814
rect 2606 2814 2652 2826
rect 2336 2746 2351 2752
rect 2287 2694 2293 2746
rect 2345 2694 2351 2746
rect 2287 2688 2302 2694
rect 1878 2526 1893 2532
rect 1829 2474 1835 2526
rect 1887 2474 1893 2526
rect 1829 2468 1844 2474
rect 1380 2426 1426 2438
rect 1838 2438 1844 2468
rect 1878 2468 1893 2474
rect 1878 2438 1884 2468
rect 1838 2426 1884 2438
rect 2296 2438 2302 2688
rect 2336 2688 2351 2694
rect 2336 2438 2342 2688
rect 2606 2532 2612 2814
rect 2597 2526 2612 2532
rect 2646 2532 2652 2814
rect 3064 2814 3110 2826
rect 3064 2752 3070 2814
rect 3055 2746 3070 2752
rect 3104 2752 3110 2814
rect 3104 2746 3119 2752
rect 3055 2694 3061 2746
rect 3113 2694 3119 2746
rect 3055 2688 3070 2694
rect 2646 2526 2661 2532
rect 2597 2474 2603 2526
rect 2655 2474 2661 2526
rect 2597 2468 2612 2474
rect 2296 2426 2342 2438
rect 2606 2438 2612 2468
rect 2646 2468 2661 2474
rect 2646 2438 2652 2468
rect 2606 2426 2652 2438
rect 3064 2438 3070 2688
rect 3104 2688 3119 2694
rect 3104 2438 3110 2688
rect 3064 2426 3110 2438
rect 3400 1900 3426 3200
rect -426 1874 3426 1900
rect 3460 1840 3480 3260
rect -480 1820 3480 1840
rect -480 1460 3480 1480
rect -480 -460 -460 1460
rect -426 1400 3426 1426
rect -426 -400 -400 1400
rect 62 1116 3119 1122
rect 62 1098 3061 1116
rect 62 1064 74 1098
rect 642 1064 1074 1098
rect 1242 1064 1332 1098
rect 1500 1064 1590 1098
rect 1758 1064 1848 1098
rect 2016 1064 3061 1098
rect 3113 1064 3119 1116
rect 62 1058 3119 1064
rect 6 1014 52 1026
rect 6 232 12 1014
rect -3 226 12 232
rect 46 232 52 1014
rect 664 1014 710 1026
rect 664 532 670 1014
rect 655 526 670 532
rect 704 532 710 1014
rect 1006 1014 1052 1026
rect 704 526 719 532
rect 655 474 661 526
rect 713 474 719 526
rect 655 468 670 474
rect 46 226 61 232
rect -3 174 3 226
rect 55 174 61 226
rect -3 168 12 174
rect 6 38 12 168
rect 46 168 61 174
rect 46 38 52 168
rect 6 26 52 38
rect 664 38 670 468
rect 704 468 719 474
rect 704 38 710 468
rect 1006 232 1012 1014
rect 997 226 1012 232
rect 1046 232 1052 1014
rect 1264 1014 1310 1058
rect 1046 226 1061 232
rect 997 174 1003 226
rect 1055 174 1061 226
rect 997 168 1012 174
rect 664 26 710 38
rect 1006 38 1012 168
rect 1046 168 1061 174
rect 1046 38 1052 168
rect 1006 26 1052 38
rect 1264 38 1270 1014
rect 1304 38 1310 1014
rect 1522 1014 1568 1026
rect 1522 232 1528 1014
rect 1513 226 1528 232
rect 1562 232 1568 1014
rect 1780 1014 1826 1058
rect 1562 226 1577 232
rect 1513 174 1519 226
rect 1571 174 1577 226
rect 1513 168 1528 174
rect 1264 26 1310 38
rect 1522 38 1528 168
rect 1562 168 1577 174
rect 1562 38 1568 168
rect 1522 26 1568 38
rect 1780 38 1786 1014
rect 1820 38 1826 1014
rect 2038 1014 2084 1026
rect 2038 232 2044 1014
rect 2029 226 2044 232
rect 2078 232 2084 1014
rect 2078 226 2093 232
rect 2029 174 2035 226
rect 2087 174 2093 226
rect 2029 168 2044 174
rect 1780 26 1826 38
rect 2038 38 2044 168
rect 2078 168 2093 174
rect 2078 38 2084 168
rect 2038 26 2084 38
rect 3400 -400 3426 1400
rect -426 -426 3426 -400
rect 3460 -460 3480 1460
rect -480 -480 3480 -460
<< via1 >>
rect 94 2907 146 2916
rect 94 2873 146 2907
rect 94 2864 146 2873
rect -466 2474 -460 2526
rect -460 2474 -426 2526
rect -426 2474 -414 2526
rect 461 2694 470 2746
rect 470 2694 504 2746
rect 504 2694 513 2746
rect 3 2474 12 2526
rect 12 2474 46 2526
rect 46 2474 55 2526
rect 1377 2694 1386 2746
rect 1386 2694 1420 2746
rect 1420 2694 1429 2746
rect 919 2474 928 2526
rect 928 2474 962 2526
rect 962 2474 971 2526
rect 2293 2694 2302 2746
rect 2302 2694 2336 2746
rect 2336 2694 2345 2746
rect 1835 2474 1844 2526
rect 1844 2474 1878 2526
rect 1878 2474 1887 2526
rect 3061 2694 3070 2746
rect 3070 2694 3104 2746
rect 3104 2694 3113 2746
rect 2603 2474 2612 2526
rect 2612 2474 2646 2526
rect 2646 2474 2655 2526
rect 3061 1064 3113 1116
rect 661 474 670 526
rect 670 474 704 526
rect 704 474 713 526
rect 3 174 12 226
rect 12 174 46 226
rect 46 174 55 226
rect 1003 174 1012 226
rect 1012 174 1046 226
rect 1046 174 1055 226
rect 1519 174 1528 226
rect 1528 174 1562 226
rect 1562 174 1571 226
rect 2035 174 2044 226
rect 2044 174 2078 226
rect 2078 174 2087 226
<< metal2 >>
rect -700 2916 152 2940
rect -700 2864 94 2916
rect 146 2864 152 2916
rect -700 2840 152 2864
rect 455 2748 2351 2770
rect 455 2746 752 2748
rect 455 2694 461 2746
rect 513 2694 752 2746
rect 455 2692 752 2694
rect 808 2746 2351 2748
rect 808 2694 1377 2746
rect 1429 2694 2293 2746
rect 2345 2694 2351 2746
rect 808 2692 2351 2694
rect 455 2670 2351 2692
rect 3047 2748 3127 2760
rect 3047 2692 3059 2748
rect 3115 2692 3127 2748
rect 3047 2680 3127 2692
rect -472 2526 2661 2550
rect -472 2474 -466 2526
rect -414 2474 3 2526
rect 55 2474 919 2526
rect 971 2474 1835 2526
rect 1887 2474 2603 2526
rect 2655 2474 2661 2526
rect -472 2450 2661 2474
rect 3047 1118 3127 1130
rect 3047 1062 3059 1118
rect 3115 1062 3127 1118
rect 3047 1050 3127 1062
rect 687 532 820 550
rect 655 528 820 532
rect 655 526 752 528
rect 655 474 661 526
rect 713 474 752 526
rect 655 472 752 474
rect 808 472 820 528
rect 655 468 820 472
rect 687 450 820 468
rect -700 232 29 250
rect 1029 232 3700 250
rect -700 226 61 232
rect -700 174 3 226
rect 55 174 61 226
rect -700 168 61 174
rect 997 226 3700 232
rect 997 174 1003 226
rect 1055 174 1519 226
rect 1571 174 2035 226
rect 2087 174 3700 226
rect 997 168 3700 174
rect -700 150 29 168
rect 1029 150 3700 168
<< via2 >>
rect 752 2692 808 2748
rect 3059 2746 3115 2748
rect 3059 2694 3061 2746
rect 3061 2694 3113 2746
rect 3113 2694 3115 2746
rect 3059 2692 3115 2694
rect 3059 1116 3115 1118
rect 3059 1064 3061 1116
rect 3061 1064 3113 1116
rect 3113 1064 3115 1116
rect 3059 1062 3115 1064
rect 752 472 808 528
<< metal3 >>
rect 730 2748 830 2770
rect 730 2692 752 2748
rect 808 2692 830 2748
rect 730 528 830 2692
rect 3037 2748 3137 2770
rect 3037 2692 3059 2748
rect 3115 2692 3137 2748
rect 3037 1118 3137 2692
rect 3037 1062 3059 1118
rect 3115 1062 3137 1118
rect 3037 1040 3137 1062
rect 730 472 752 528
rect 808 472 830 528
rect 730 450 830 472
<< labels >>
rlabel metal3 780 1600 780 1600 0 out
port 1 nsew
rlabel metal3 3087 1600 3087 1600 0 gate
port 2 nsew
rlabel metal2 3660 200 3660 200 0 node
port 3 nsew
rlabel metal2 -660 200 -660 200 0 tail
port 4 nsew
rlabel metal2 -660 2890 -660 2890 0 vbp
port 5 nsew
rlabel viali 1400 3240 1400 3240 0 vdd
port 6 nsew
rlabel viali 1400 -440 1400 -440 0 vss
port 7 nsew
<< end >>
