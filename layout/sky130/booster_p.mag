magic
tech sky130A
magscale 1 2
timestamp 1798070400
<< checkpaint >>
rect -896 2374 5534 4328
rect -960 646 5534 2374
rect -960 -1260 4166 646
<< nwell >>
rect 0 1542 1316 3464
rect 1716 1542 4638 3464
<< mvnmos >>
rect 358 26 758 1026
rect 816 26 1216 1026
rect 1274 26 1674 1026
rect 1732 26 2132 1026
rect 2448 26 2848 1026
<< mvpmos >>
rect 458 1968 858 2968
rect 2174 1968 2374 2968
rect 2432 1968 2632 2968
rect 2690 1968 2890 2968
rect 2948 1968 3148 2968
rect 3206 1968 3406 2968
rect 3464 1968 3664 2968
rect 3722 1968 3922 2968
rect 3980 1968 4180 2968
<< mvndiff >>
rect 300 1014 358 1026
rect 300 38 312 1014
rect 346 38 358 1014
rect 300 26 358 38
rect 758 1014 816 1026
rect 758 38 770 1014
rect 804 38 816 1014
rect 758 26 816 38
rect 1216 1014 1274 1026
rect 1216 38 1228 1014
rect 1262 38 1274 1014
rect 1216 26 1274 38
rect 1674 1014 1732 1026
rect 1674 38 1686 1014
rect 1720 38 1732 1014
rect 1674 26 1732 38
rect 2132 1014 2190 1026
rect 2132 38 2144 1014
rect 2178 38 2190 1014
rect 2132 26 2190 38
rect 2390 1014 2448 1026
rect 2390 38 2402 1014
rect 2436 38 2448 1014
rect 2390 26 2448 38
rect 2848 1014 2906 1026
rect 2848 38 2860 1014
rect 2894 38 2906 1014
rect 2848 26 2906 38
<< mvpdiff >>
rect 400 2956 458 2968
rect 400 1980 412 2956
rect 446 1980 458 2956
rect 400 1968 458 1980
rect 858 2956 916 2968
rect 858 1980 870 2956
rect 904 1980 916 2956
rect 858 1968 916 1980
rect 2116 2956 2174 2968
rect 2116 1980 2128 2956
rect 2162 1980 2174 2956
rect 2116 1968 2174 1980
rect 2374 2956 2432 2968
rect 2374 1980 2386 2956
rect 2420 1980 2432 2956
rect 2374 1968 2432 1980
rect 2632 2956 2690 2968
rect 2632 1980 2644 2956
rect 2678 1980 2690 2956
rect 2632 1968 2690 1980
rect 2890 2956 2948 2968
rect 2890 1980 2902 2956
rect 2936 1980 2948 2956
rect 2890 1968 2948 1980
rect 3148 2956 3206 2968
rect 3148 1980 3160 2956
rect 3194 1980 3206 2956
rect 3148 1968 3206 1980
rect 3406 2956 3464 2968
rect 3406 1980 3418 2956
rect 3452 1980 3464 2956
rect 3406 1968 3464 1980
rect 3664 2956 3722 2968
rect 3664 1980 3676 2956
rect 3710 1980 3722 2956
rect 3664 1968 3722 1980
rect 3922 2956 3980 2968
rect 3922 1980 3934 2956
rect 3968 1980 3980 2956
rect 3922 1968 3980 1980
rect 4180 2956 4238 2968
rect 4180 1980 4192 2956
rect 4226 1980 4238 2956
rect 4180 1968 4238 1980
<< mvndiffc >>
rect 312 38 346 1014
rect 770 38 804 1014
rect 1228 38 1262 1014
rect 1686 38 1720 1014
rect 2144 38 2178 1014
rect 2402 38 2436 1014
rect 2860 38 2894 1014
<< mvpdiffc >>
rect 412 1980 446 2956
rect 870 1980 904 2956
rect 2128 1980 2162 2956
rect 2386 1980 2420 2956
rect 2644 1980 2678 2956
rect 2902 1980 2936 2956
rect 3160 1980 3194 2956
rect 3418 1980 3452 2956
rect 3676 1980 3710 2956
rect 3934 1980 3968 2956
rect 4192 1980 4226 2956
<< mvpsubdiff >>
rect 0 1306 4638 1422
rect 0 -184 116 1306
rect 150 1222 4488 1272
rect 150 -100 200 1222
rect 4438 -100 4488 1222
rect 150 -150 4488 -100
rect 4522 -184 4638 1306
rect 0 -300 4638 -184
<< mvnsubdiff >>
rect 100 3248 1216 3364
rect 100 1758 216 3248
rect 250 3164 1066 3214
rect 250 1842 300 3164
rect 1016 1842 1066 3164
rect 250 1792 1066 1842
rect 1100 1758 1216 3248
rect 100 1642 1216 1758
rect 1816 3248 4538 3364
rect 1816 1758 1932 3248
rect 1966 3164 4388 3214
rect 1966 1842 2016 3164
rect 4338 1842 4388 3164
rect 1966 1792 4388 1842
rect 4422 1758 4538 3248
rect 1816 1642 4538 1758
<< mvpsubdiffcont >>
rect 116 1272 4522 1306
rect 116 -150 150 1272
rect 4488 -150 4522 1272
rect 116 -184 4522 -150
<< mvnsubdiffcont >>
rect 216 3214 1100 3248
rect 216 1792 250 3214
rect 1066 1792 1100 3214
rect 216 1758 1100 1792
rect 1932 3214 4422 3248
rect 1932 1792 1966 3214
rect 4388 1792 4422 3214
rect 1932 1758 4422 1792
<< poly >>
rect 458 3049 858 3065
rect 458 3015 474 3049
rect 842 3015 858 3049
rect 458 2968 858 3015
rect 458 1942 858 1968
rect 2174 3049 2374 3065
rect 2174 3015 2190 3049
rect 2358 3015 2374 3049
rect 2174 2968 2374 3015
rect 2432 3049 2632 3065
rect 2432 3015 2448 3049
rect 2616 3015 2632 3049
rect 2432 2968 2632 3015
rect 2690 3049 2890 3065
rect 2690 3015 2706 3049
rect 2874 3015 2890 3049
rect 2690 2968 2890 3015
rect 2948 3049 3148 3065
rect 2948 3015 2964 3049
rect 3132 3015 3148 3049
rect 2948 2968 3148 3015
rect 3206 3049 3406 3065
rect 3206 3015 3222 3049
rect 3390 3015 3406 3049
rect 3206 2968 3406 3015
rect 3464 3049 3664 3065
rect 3464 3015 3480 3049
rect 3648 3015 3664 3049
rect 3464 2968 3664 3015
rect 3722 3049 3922 3065
rect 3722 3015 3738 3049
rect 3906 3015 3922 3049
rect 3722 2968 3922 3015
rect 3980 3049 4180 3065
rect 3980 3015 3996 3049
rect 4164 3015 4180 3049
rect 3980 2968 4180 3015
rect 2174 1942 2374 1968
rect 2432 1942 2632 1968
rect 2690 1942 2890 1968
rect 2948 1942 3148 1968
rect 3206 1942 3406 1968
rect 3464 1942 3664 1968
rect 3722 1942 3922 1968
rect 3980 1942 4180 1968
rect 358 1098 758 1114
rect 358 1064 374 1098
rect 742 1064 758 1098
rect 358 1026 758 1064
rect 816 1098 1216 1114
rect 816 1064 832 1098
rect 1200 1064 1216 1098
rect 816 1026 1216 1064
rect 1274 1098 1674 1114
rect 1274 1064 1290 1098
rect 1658 1064 1674 1098
rect 1274 1026 1674 1064
rect 1732 1098 2132 1114
rect 1732 1064 1748 1098
rect 2116 1064 2132 1098
rect 1732 1026 2132 1064
rect 2448 1098 2848 1114
rect 2448 1064 2464 1098
rect 2832 1064 2848 1098
rect 2448 1026 2848 1064
rect 358 0 758 26
rect 816 0 1216 26
rect 1274 0 1674 26
rect 1732 0 2132 26
rect 2448 0 2848 26
<< polycont >>
rect 474 3015 842 3049
rect 2190 3015 2358 3049
rect 2448 3015 2616 3049
rect 2706 3015 2874 3049
rect 2964 3015 3132 3049
rect 3222 3015 3390 3049
rect 3480 3015 3648 3049
rect 3738 3015 3906 3049
rect 3996 3015 4164 3049
rect 374 1064 742 1098
rect 832 1064 1200 1098
rect 1290 1064 1658 1098
rect 1748 1064 2116 1098
rect 2464 1064 2832 1098
<< locali >>
rect 120 3324 1196 3344
rect 120 1682 140 3324
rect 174 3248 1142 3290
rect 174 1758 216 3248
rect 250 3184 1066 3214
rect 250 1822 280 3184
rect 458 3015 474 3049
rect 842 3015 858 3049
rect 412 2956 446 2972
rect 412 1964 446 1980
rect 870 2956 904 2972
rect 870 1964 904 1980
rect 1036 1822 1066 3184
rect 250 1792 1066 1822
rect 1100 1758 1142 3248
rect 174 1716 1142 1758
rect 1176 1682 1196 3324
rect 120 1662 1196 1682
rect 1836 3324 4518 3344
rect 1836 1682 1856 3324
rect 1890 3248 4464 3290
rect 1890 1758 1932 3248
rect 1966 3184 4388 3214
rect 1966 1822 1996 3184
rect 2174 3015 2190 3049
rect 2358 3015 2374 3049
rect 2432 3015 2448 3049
rect 2616 3015 2632 3049
rect 2690 3015 2706 3049
rect 2874 3015 2890 3049
rect 2948 3015 2964 3049
rect 3132 3015 3148 3049
rect 3206 3015 3222 3049
rect 3390 3015 3406 3049
rect 3464 3015 3480 3049
rect 3648 3015 3664 3049
rect 3722 3015 3738 3049
rect 3906 3015 3922 3049
rect 3980 3015 3996 3049
rect 4164 3015 4180 3049
rect 2128 2956 2162 2972
rect 2128 1964 2162 1980
rect 2386 2956 2420 2972
rect 2386 1964 2420 1980
rect 2644 2956 2678 2972
rect 2644 1964 2678 1980
rect 2902 2956 2936 2972
rect 2902 1964 2936 1980
rect 3160 2956 3194 2972
rect 3160 1964 3194 1980
rect 3418 2956 3452 2972
rect 3418 1964 3452 1980
rect 3676 2956 3710 2972
rect 3676 1964 3710 1980
rect 3934 2956 3968 2972
rect 3934 1964 3968 1980
rect 4192 2956 4226 2972
rect 4192 1964 4226 1980
rect 4358 1822 4388 3184
rect 1966 1792 4388 1822
rect 4422 1758 4464 3248
rect 1890 1716 4464 1758
rect 4498 1682 4518 3324
rect 1836 1662 4518 1682
rect 20 1382 4618 1402
rect 20 -260 40 1382
rect 74 1306 4564 1348
rect 74 -184 116 1306
rect 150 1242 4488 1272
rect 150 -120 180 1242
rect 358 1064 374 1098
rect 742 1064 758 1098
rect 816 1064 832 1098
rect 1200 1064 1216 1098
rect 1274 1064 1290 1098
rect 1658 1064 1674 1098
rect 1732 1064 1748 1098
rect 2116 1064 2132 1098
rect 2448 1064 2464 1098
rect 2832 1064 2848 1098
rect 312 1014 346 1030
rect 312 22 346 38
rect 770 1014 804 1030
rect 770 22 804 38
rect 1228 1014 1262 1030
rect 1228 22 1262 38
rect 1686 1014 1720 1030
rect 1686 22 1720 38
rect 2144 1014 2178 1030
rect 2144 22 2178 38
rect 2402 1014 2436 1030
rect 2402 22 2436 38
rect 2860 1014 2894 1030
rect 2860 22 2894 38
rect 4458 -120 4488 1242
rect 150 -150 4488 -120
rect 4522 -184 4564 1306
rect 74 -226 4564 -184
rect 4598 -260 4618 1382
rect 20 -280 4618 -260
<< viali >>
rect 140 3290 1176 3324
rect 140 1716 174 3290
rect 474 3015 842 3049
rect 412 1980 446 2956
rect 870 1980 904 2956
rect 1142 1716 1176 3290
rect 140 1682 1176 1716
rect 1856 3290 4498 3324
rect 1856 1716 1890 3290
rect 2190 3015 2358 3049
rect 2448 3015 2616 3049
rect 2706 3015 2874 3049
rect 2964 3015 3132 3049
rect 3222 3015 3390 3049
rect 3480 3015 3648 3049
rect 3738 3015 3906 3049
rect 3996 3015 4164 3049
rect 2128 1980 2162 2956
rect 2386 1980 2420 2956
rect 2644 1980 2678 2956
rect 2902 1980 2936 2956
rect 3160 1980 3194 2956
rect 3418 1980 3452 2956
rect 3676 1980 3710 2956
rect 3934 1980 3968 2956
rect 4192 1980 4226 2956
rect 4464 1716 4498 3290
rect 1856 1682 4498 1716
rect 40 1348 4598 1382
rect 40 -226 74 1348
rect 374 1064 742 1098
rect 832 1064 1200 1098
rect 1290 1064 1658 1098
rect 1748 1064 2116 1098
rect 2464 1064 2832 1098
rect 312 38 346 1014
rect 770 38 804 1014
rect 1228 38 1262 1014
rect 1686 38 1720 1014
rect 2144 38 2178 1014
rect 2402 38 2436 1014
rect 2860 38 2894 1014
rect 4564 -226 4598 1348
rect 40 -260 4598 -226
<< metal1 >>
rect 120 3330 1196 3344
rect 120 3324 214 3330
rect 266 3324 1196 3330
rect 120 1682 140 3324
rect 174 3278 214 3290
rect 266 3278 1142 3290
rect 174 3264 1142 3278
rect 174 1742 200 3264
rect 462 3058 854 3064
rect 462 3049 632 3058
rect 684 3049 854 3058
rect 462 3015 474 3049
rect 842 3015 854 3049
rect 462 3006 632 3015
rect 684 3006 854 3015
rect 462 3000 854 3006
rect 406 2956 452 2968
rect 406 1980 412 2956
rect 446 1980 452 2956
rect 864 2956 910 2968
rect 864 2920 870 2956
rect 855 2914 870 2920
rect 904 2920 910 2956
rect 904 2914 919 2920
rect 855 2862 861 2914
rect 913 2862 919 2914
rect 855 2856 870 2862
rect 406 1742 452 1980
rect 864 1980 870 2856
rect 904 2856 919 2862
rect 904 1980 910 2856
rect 864 1968 910 1980
rect 1116 1742 1142 3264
rect 174 1716 1142 1742
rect 1176 1682 1196 3324
rect 120 1662 1196 1682
rect 1836 3324 4518 3344
rect 1836 1682 1856 3324
rect 1890 3264 4464 3290
rect 1890 1742 1916 3264
rect 2122 3058 4232 3064
rect 2122 3049 2851 3058
rect 2903 3049 4232 3058
rect 2122 3015 2190 3049
rect 2358 3015 2448 3049
rect 2616 3015 2706 3049
rect 2903 3015 2964 3049
rect 3132 3015 3222 3049
rect 3390 3015 3480 3049
rect 3648 3015 3738 3049
rect 3906 3015 3996 3049
rect 4164 3015 4232 3049
rect 2122 3006 2851 3015
rect 2903 3006 4232 3015
rect 2122 3000 4232 3006
rect 2122 2956 2168 2968
rect 2122 1980 2128 2956
rect 2162 1980 2168 2956
rect 2122 1742 2168 1980
rect 2380 2956 2426 3000
rect 2380 1980 2386 2956
rect 2420 1980 2426 2956
rect 2380 1968 2426 1980
rect 2638 2956 2684 2968
rect 2638 1980 2644 2956
rect 2678 1980 2684 2956
rect 2638 1742 2684 1980
rect 2896 2956 2942 3000
rect 2896 1980 2902 2956
rect 2936 1980 2942 2956
rect 2896 1968 2942 1980
rect 3154 2956 3200 2968
rect 3154 1980 3160 2956
rect 3194 1980 3200 2956
rect 3154 1742 3200 1980
rect 3412 2956 3458 3000
rect 3412 1980 3418 2956
rect 3452 1980 3458 2956
rect 3412 1968 3458 1980
rect 3670 2956 3716 2968
rect 3670 1980 3676 2956
rect 3710 1980 3716 2956
rect 3670 1742 3716 1980
rect 3928 2956 3974 3000
rect 3928 1980 3934 2956
rect 3968 1980 3974 2956
rect 3928 1968 3974 1980
rect 4186 2956 4232 2968
rect 4186 1980 4192 2956
rect 4226 1980 4232 2956
rect 4186 1742 4232 1980
rect 4438 2529 4464 3264
rect 4498 2529 4518 3324
rect 4438 2477 4452 2529
rect 4504 2477 4518 2529
rect 4438 1742 4464 2477
rect 1890 1716 4464 1742
rect 4498 1682 4518 2477
rect 1836 1662 4518 1682
rect 20 1388 4618 1402
rect 20 1382 3852 1388
rect 3904 1382 4618 1388
rect 20 -260 40 1382
rect 74 1336 3852 1348
rect 3904 1336 4564 1348
rect 74 1322 4564 1336
rect 74 -200 100 1322
rect 362 1116 2844 1122
rect 362 1098 2786 1116
rect 362 1064 374 1098
rect 742 1064 832 1098
rect 1200 1064 1290 1098
rect 1658 1064 1748 1098
rect 2116 1064 2464 1098
rect 2838 1064 2844 1116
rect 362 1058 2844 1064
rect 306 1014 352 1026
rect 306 38 312 1014
rect 346 38 352 1014
rect 764 1014 810 1026
rect 764 978 770 1014
rect 755 972 770 978
rect 804 978 810 1014
rect 1222 1014 1268 1026
rect 804 972 819 978
rect 755 920 761 972
rect 813 920 819 972
rect 755 914 770 920
rect 306 -200 352 38
rect 764 38 770 914
rect 804 914 819 920
rect 804 38 810 914
rect 764 26 810 38
rect 1222 38 1228 1014
rect 1262 38 1268 1014
rect 1680 1014 1726 1026
rect 1680 978 1686 1014
rect 1671 972 1686 978
rect 1720 978 1726 1014
rect 2138 1014 2184 1026
rect 1720 972 1735 978
rect 1671 920 1677 972
rect 1729 920 1735 972
rect 1671 914 1686 920
rect 1222 -200 1268 38
rect 1680 38 1686 914
rect 1720 914 1735 920
rect 1720 38 1726 914
rect 1680 26 1726 38
rect 2138 38 2144 1014
rect 2178 38 2184 1014
rect 2138 -200 2184 38
rect 2396 1014 2442 1026
rect 2396 38 2402 1014
rect 2436 38 2442 1014
rect 2854 1014 2900 1026
rect 2854 978 2860 1014
rect 2845 972 2860 978
rect 2894 978 2900 1014
rect 2894 972 2909 978
rect 2845 920 2851 972
rect 2903 920 2909 972
rect 2845 914 2860 920
rect 2396 -200 2442 38
rect 2854 38 2860 914
rect 2894 914 2909 920
rect 2894 38 2900 914
rect 2854 26 2900 38
rect 4538 -200 4564 1322
rect 74 -226 4564 -200
rect 4598 -260 4618 1382
rect 20 -280 4618 -260
<< via1 >>
rect 214 3324 266 3330
rect 214 3290 266 3324
rect 214 3278 266 3290
rect 632 3049 684 3058
rect 632 3015 684 3049
rect 632 3006 684 3015
rect 861 2862 870 2914
rect 870 2862 904 2914
rect 904 2862 913 2914
rect 2851 3049 2903 3058
rect 2851 3015 2874 3049
rect 2874 3015 2903 3049
rect 2851 3006 2903 3015
rect 4452 2477 4464 2529
rect 4464 2477 4498 2529
rect 4498 2477 4504 2529
rect 3852 1382 3904 1388
rect 3852 1348 3904 1382
rect 3852 1336 3904 1348
rect 2786 1098 2838 1116
rect 2786 1064 2832 1098
rect 2832 1064 2838 1098
rect 761 920 770 972
rect 770 920 804 972
rect 804 920 813 972
rect 1677 920 1686 972
rect 1686 920 1720 972
rect 1720 920 1729 972
rect 2851 920 2860 972
rect 2860 920 2894 972
rect 2894 920 2903 972
<< metal2 >>
rect 200 3332 280 3344
rect 200 3276 212 3332
rect 268 3276 280 3332
rect 200 3264 280 3276
rect 618 3060 698 3072
rect 618 3004 630 3060
rect 686 3004 698 3060
rect 618 2992 698 3004
rect 2837 3060 2917 3072
rect 2837 3004 2849 3060
rect 2905 3004 2917 3060
rect 2837 2992 2917 3004
rect 847 2916 927 2928
rect 847 2860 859 2916
rect 915 2860 927 2916
rect 847 2848 927 2860
rect 4438 2531 4638 2543
rect 4438 2475 4450 2531
rect 4506 2475 4638 2531
rect 4438 2463 4638 2475
rect 3838 1390 3918 1402
rect 3838 1334 3850 1390
rect 3906 1334 3918 1390
rect 3838 1322 3918 1334
rect 2812 1122 4638 1130
rect 2780 1118 4638 1122
rect 2780 1116 3450 1118
rect 2780 1064 2786 1116
rect 2838 1064 3450 1116
rect 2780 1062 3450 1064
rect 3506 1062 4638 1118
rect 2780 1058 4638 1062
rect 2812 1050 4638 1058
rect 787 978 1703 986
rect 755 974 1735 978
rect 755 972 859 974
rect 755 920 761 972
rect 813 920 859 972
rect 755 918 859 920
rect 915 972 1735 974
rect 915 920 1677 972
rect 1729 920 1735 972
rect 915 918 1735 920
rect 755 914 1735 918
rect 2837 974 2917 986
rect 2837 918 2849 974
rect 2905 918 2917 974
rect 787 906 1703 914
rect 2837 906 2917 918
<< via2 >>
rect 212 3330 268 3332
rect 212 3278 214 3330
rect 214 3278 266 3330
rect 266 3278 268 3330
rect 212 3276 268 3278
rect 630 3058 686 3060
rect 630 3006 632 3058
rect 632 3006 684 3058
rect 684 3006 686 3058
rect 630 3004 686 3006
rect 2849 3058 2905 3060
rect 2849 3006 2851 3058
rect 2851 3006 2903 3058
rect 2903 3006 2905 3058
rect 2849 3004 2905 3006
rect 859 2914 915 2916
rect 859 2862 861 2914
rect 861 2862 913 2914
rect 913 2862 915 2914
rect 859 2860 915 2862
rect 4450 2529 4506 2531
rect 4450 2477 4452 2529
rect 4452 2477 4504 2529
rect 4504 2477 4506 2529
rect 4450 2475 4506 2477
rect 3850 1388 3906 1390
rect 3850 1336 3852 1388
rect 3852 1336 3904 1388
rect 3904 1336 3906 1388
rect 3850 1334 3906 1336
rect 3450 1062 3506 1118
rect 859 918 915 974
rect 2849 972 2905 974
rect 2849 920 2851 972
rect 2851 920 2903 972
rect 2903 920 2905 972
rect 2849 918 2905 920
<< metal3 >>
rect 190 3332 290 3464
rect 190 3276 212 3332
rect 268 3276 290 3332
rect 190 3254 290 3276
rect 608 3060 708 3464
rect 608 3004 630 3060
rect 686 3004 708 3060
rect 608 2982 708 3004
rect 837 2916 937 3464
rect 837 2860 859 2916
rect 915 2860 937 2916
rect 837 974 937 2860
rect 837 918 859 974
rect 915 918 937 974
rect 837 896 937 918
rect 2827 3060 2927 3464
rect 2827 3004 2849 3060
rect 2905 3004 2927 3060
rect 2827 974 2927 3004
rect 3428 1118 3528 3464
rect 3828 1390 3928 3464
rect 4428 2531 4528 3464
rect 4428 2475 4450 2531
rect 4506 2475 4528 2531
rect 4428 2453 4528 2475
rect 3828 1334 3850 1390
rect 3906 1334 3928 1390
rect 3828 1312 3928 1334
rect 3428 1062 3450 1118
rect 3506 1062 3528 1118
rect 3428 1040 3528 1062
rect 2827 918 2849 974
rect 2905 918 2927 974
rect 2827 896 2927 918
<< labels >>
rlabel metal3 887 3414 887 3414 0 out
port 1 nsew
rlabel metal3 658 3414 658 3414 0 gate
port 2 nsew
rlabel metal3 2877 3414 2877 3414 0 shift
port 3 nsew
rlabel metal3 4478 3414 4478 3414 0 node
port 4 nsew
rlabel metal3 3478 3414 3478 3414 0 ibias
port 5 nsew
rlabel metal3 240 3414 240 3414 0 vdd
port 6 nsew
rlabel metal3 3878 3414 3878 3414 0 vss
port 7 nsew
<< end >>
