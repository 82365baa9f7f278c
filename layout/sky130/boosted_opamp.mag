magic
tech sky130A
magscale 1 2
timestamp 1798070400
<< checkpaint >>
rect -22356 8988 -15194 9304
rect -43356 8680 -15194 8988
rect 19594 8680 42514 8988
rect -43356 3020 42514 8680
rect -43208 -2940 41944 1260
rect -43208 -5024 -3060 -2940
rect 2460 -3100 41944 -2940
rect 2460 -5024 35764 -3100
rect -43208 -5142 -8302 -5024
rect -34340 -5634 -8302 -5142
rect 2460 -12340 15348 -5024
rect 23904 -5678 35764 -5024
<< metal2 >>
rect 1019 3948 21254 3960
rect 1019 3892 1091 3948
rect 1147 3892 14820 3948
rect 14876 3892 21126 3948
rect 21182 3892 21254 3948
rect 1019 3880 21254 3892
rect -21896 3628 21054 3640
rect -21896 3572 -21824 3628
rect -21768 3572 3792 3628
rect 3848 3572 20926 3628
rect 20982 3572 21054 3628
rect -21896 3560 21054 3572
rect -20767 3308 -16912 3320
rect -20767 3252 -20695 3308
rect -20639 3252 -17040 3308
rect -16984 3252 -16912 3308
rect -20767 3240 -16912 3252
rect -449 3308 20186 3320
rect -449 3252 -377 3308
rect -321 3252 20058 3308
rect 20114 3252 20186 3308
rect -449 3240 20186 3252
rect -21076 3108 35324 3120
rect -21076 3052 -21004 3108
rect -20948 3052 -8870 3108
rect -8814 3052 35196 3108
rect 35252 3052 35324 3108
rect -21076 3040 35324 3052
rect -21620 2908 -300 2920
rect -21620 2852 -21548 2908
rect -21492 2852 -16562 2908
rect -16506 2852 -428 2908
rect -372 2852 -300 2908
rect -21620 2840 -300 2852
rect -34080 2708 300 2720
rect -34080 2652 -34008 2708
rect -33952 2652 -6471 2708
rect -6415 2652 172 2708
rect 228 2652 300 2708
rect -34080 2640 300 2652
rect -38514 2508 -700 2520
rect -38514 2452 -38442 2508
rect -38386 2452 -18605 2508
rect -18549 2452 -828 2508
rect -772 2452 -700 2508
rect -38514 2440 -700 2452
rect -42296 2248 41454 2320
rect -42296 2192 -19421 2248
rect -19365 2192 -7287 2248
rect -7231 2192 -1217 2248
rect -1161 2192 4451 2248
rect 4507 2192 19058 2248
rect 19114 2192 24296 2248
rect 24352 2192 25236 2248
rect 25292 2192 30206 2248
rect 30262 2192 35934 2248
rect 35990 2192 41454 2248
rect -42296 2048 41454 2192
rect -42296 1992 -19421 2048
rect -19365 1992 -7287 2048
rect -7231 1992 -1217 2048
rect -1161 1992 4451 2048
rect 4507 1992 19058 2048
rect 19114 1992 24296 2048
rect 24352 1992 25236 2048
rect 25292 1992 30206 2048
rect 30262 1992 35934 2048
rect 35990 1992 41454 2048
rect -42296 1920 41454 1992
rect -42296 1788 40684 1800
rect -42296 1732 -33048 1788
rect -32992 1732 14010 1788
rect 14066 1732 15820 1788
rect 15876 1732 21058 1788
rect 21114 1732 40556 1788
rect 40612 1732 40684 1788
rect -42296 1720 40684 1732
rect -42296 1588 -20820 1600
rect -42296 1532 -20948 1588
rect -20892 1532 -20820 1588
rect -42296 1520 -20820 1532
rect -8633 1588 -4778 1600
rect -8633 1532 -8561 1588
rect -8505 1532 -4906 1588
rect -4850 1532 -4778 1588
rect -8633 1520 -4778 1532
rect 2300 1588 25564 1600
rect 2300 1532 2372 1588
rect 2428 1532 18411 1588
rect 18467 1532 25436 1588
rect 25492 1532 25564 1588
rect 2300 1520 25564 1532
rect -42296 1328 41454 1400
rect -42296 1272 -38242 1328
rect -38186 1272 -33808 1328
rect -33752 1272 -32628 1328
rect -32572 1272 -17318 1328
rect -17262 1272 -5184 1328
rect -5128 1272 -3468 1328
rect -3412 1272 13010 1328
rect 13066 1272 15420 1328
rect 15476 1272 20658 1328
rect 20714 1272 38624 1328
rect 38680 1272 41454 1328
rect -42296 1128 41454 1272
rect -42296 1072 -38242 1128
rect -38186 1072 -33808 1128
rect -33752 1072 -32628 1128
rect -32572 1072 -17318 1128
rect -17262 1072 -5184 1128
rect -5128 1072 -3468 1128
rect -3412 1072 13010 1128
rect 13066 1072 15420 1128
rect 15476 1072 20658 1128
rect 20714 1072 38624 1128
rect 38680 1072 41454 1128
rect -42296 1000 41454 1072
rect -42296 748 -21620 760
rect -42296 692 -21748 748
rect -21692 692 -21620 748
rect -42296 680 -21620 692
rect -21420 748 -4460 760
rect -21420 692 -21348 748
rect -21292 692 -16722 748
rect -16666 692 -4588 748
rect -4532 692 -4460 748
rect -21420 680 -4460 692
rect -700 748 -489 760
rect -700 692 -628 748
rect -561 692 -489 748
rect -700 680 -489 692
rect -100 748 5239 760
rect -100 692 -28 748
rect 28 692 2172 748
rect 2228 692 5111 748
rect 5167 692 5239 748
rect -100 680 5239 692
rect 16349 748 18768 760
rect 16349 692 16421 748
rect 16477 692 18640 748
rect 18696 692 18768 748
rect 16349 680 18768 692
rect 21587 748 24006 760
rect 21587 692 21659 748
rect 21715 692 23878 748
rect 23934 692 24006 748
rect 21587 680 24006 692
rect -22096 428 -100 440
rect -22096 372 -22024 428
rect -21968 372 -21148 428
rect -21092 372 -4428 428
rect -4372 372 -228 428
rect -172 372 -100 428
rect -22096 360 -100 372
rect 1900 428 30534 440
rect 1900 372 1972 428
rect 2028 372 23649 428
rect 23705 372 30406 428
rect 30462 372 30534 428
rect 1900 360 30534 372
<< via2 >>
rect 1091 3892 1147 3948
rect 14820 3892 14876 3948
rect 21126 3892 21182 3948
rect -21824 3572 -21768 3628
rect 3792 3572 3848 3628
rect 20926 3572 20982 3628
rect -20695 3252 -20639 3308
rect -17040 3252 -16984 3308
rect -377 3252 -321 3308
rect 20058 3252 20114 3308
rect -21004 3052 -20948 3108
rect -8870 3052 -8814 3108
rect 35196 3052 35252 3108
rect -21548 2852 -21492 2908
rect -16562 2852 -16506 2908
rect -428 2852 -372 2908
rect -34008 2652 -33952 2708
rect -6471 2652 -6415 2708
rect 172 2652 228 2708
rect -38442 2452 -38386 2508
rect -18605 2452 -18549 2508
rect -828 2452 -772 2508
rect -19421 2192 -19365 2248
rect -7287 2192 -7231 2248
rect -1217 2192 -1161 2248
rect 4451 2192 4507 2248
rect 19058 2192 19114 2248
rect 24296 2192 24352 2248
rect 25236 2192 25292 2248
rect 30206 2192 30262 2248
rect 35934 2192 35990 2248
rect -19421 1992 -19365 2048
rect -7287 1992 -7231 2048
rect -1217 1992 -1161 2048
rect 4451 1992 4507 2048
rect 19058 1992 19114 2048
rect 24296 1992 24352 2048
rect 25236 1992 25292 2048
rect 30206 1992 30262 2048
rect 35934 1992 35990 2048
rect -33048 1732 -32992 1788
rect 14010 1732 14066 1788
rect 15820 1732 15876 1788
rect 21058 1732 21114 1788
rect 40556 1732 40612 1788
rect -20948 1532 -20892 1588
rect -8561 1532 -8505 1588
rect -4906 1532 -4850 1588
rect 2372 1532 2428 1588
rect 18411 1532 18467 1588
rect 25436 1532 25492 1588
rect -38242 1272 -38186 1328
rect -33808 1272 -33752 1328
rect -32628 1272 -32572 1328
rect -17318 1272 -17262 1328
rect -5184 1272 -5128 1328
rect -3468 1272 -3412 1328
rect 13010 1272 13066 1328
rect 15420 1272 15476 1328
rect 20658 1272 20714 1328
rect 38624 1272 38680 1328
rect -38242 1072 -38186 1128
rect -33808 1072 -33752 1128
rect -32628 1072 -32572 1128
rect -17318 1072 -17262 1128
rect -5184 1072 -5128 1128
rect -3468 1072 -3412 1128
rect 13010 1072 13066 1128
rect 15420 1072 15476 1128
rect 20658 1072 20714 1128
rect 38624 1072 38680 1128
rect -21748 692 -21692 748
rect -21348 692 -21292 748
rect -16722 692 -16666 748
rect -4588 692 -4532 748
rect -628 692 -561 748
rect -28 692 28 748
rect 2172 692 2228 748
rect 5111 692 5167 748
rect 16421 692 16477 748
rect 18640 692 18696 748
rect 21659 692 21715 748
rect 23878 692 23934 748
rect -22024 372 -21968 428
rect -21148 372 -21092 428
rect -4428 372 -4372 428
rect -228 372 -172 428
rect 1972 372 2028 428
rect 23649 372 23705 428
rect 30406 372 30462 428
<< metal3 >>
rect -22046 4152 -21946 4170
rect -22046 4088 -22028 4152
rect -21964 4088 -21946 4152
rect -34030 2708 -33930 2730
rect -34030 2652 -34008 2708
rect -33952 2652 -33930 2708
rect -38464 2508 -38364 2530
rect -38464 2452 -38442 2508
rect -38386 2452 -38364 2508
rect -38464 192 -38364 2452
rect -38464 128 -38446 192
rect -38382 128 -38364 192
rect -38464 110 -38364 128
rect -38264 1328 -38164 1350
rect -38264 1272 -38242 1328
rect -38186 1272 -38164 1328
rect -38264 1128 -38164 1272
rect -38264 1072 -38242 1128
rect -38186 1072 -38164 1128
rect -38264 -100 -38164 1072
rect -34030 192 -33930 2652
rect -33070 1788 -32970 1810
rect -33070 1732 -33048 1788
rect -32992 1732 -32970 1788
rect -34030 128 -34012 192
rect -33948 128 -33930 192
rect -34030 110 -33930 128
rect -33830 1328 -33730 1350
rect -33830 1272 -33808 1328
rect -33752 1272 -33730 1328
rect -33830 1128 -33730 1272
rect -33830 1072 -33808 1128
rect -33752 1072 -33730 1128
rect -33830 -100 -33730 1072
rect -33070 -20 -32970 1732
rect -32650 1328 -32550 1350
rect -32650 1272 -32628 1328
rect -32572 1272 -32550 1328
rect -32650 1128 -32550 1272
rect -32650 1072 -32628 1128
rect -32572 1072 -32550 1128
rect -32650 -20 -32550 1072
rect -22046 428 -21946 4088
rect -21846 3628 -21746 4380
rect -21846 3572 -21824 3628
rect -21768 3572 -21746 3628
rect -21846 3550 -21746 3572
rect -21026 3108 -20926 4330
rect -20717 3308 -20617 4330
rect -20717 3252 -20695 3308
rect -20639 3252 -20617 3308
rect -20717 3230 -20617 3252
rect -21026 3052 -21004 3108
rect -20948 3052 -20926 3108
rect -21026 3030 -20926 3052
rect -21570 2908 -21470 2930
rect -21570 2852 -21548 2908
rect -21492 2852 -21470 2908
rect -22046 372 -22024 428
rect -21968 372 -21946 428
rect -22046 350 -21946 372
rect -21770 748 -21670 770
rect -21770 692 -21748 748
rect -21692 692 -21670 748
rect -21770 -20 -21670 692
rect -21570 -20 -21470 2852
rect -19443 2248 -19343 4330
rect -18627 2508 -18527 4330
rect -18627 2452 -18605 2508
rect -18549 2452 -18527 2508
rect -18627 2430 -18527 2452
rect -19443 2192 -19421 2248
rect -19365 2192 -19343 2248
rect -19443 2048 -19343 2192
rect -19443 1992 -19421 2048
rect -19365 1992 -19343 2048
rect -19443 1970 -19343 1992
rect -20970 1588 -20870 1610
rect -20970 1532 -20948 1588
rect -20892 1532 -20870 1588
rect -21370 748 -21270 770
rect -21370 692 -21348 748
rect -21292 692 -21270 748
rect -21370 -20 -21270 692
rect -21170 428 -21070 450
rect -21170 372 -21148 428
rect -21092 372 -21070 428
rect -21170 -20 -21070 372
rect -20970 -20 -20870 1532
rect -17340 1328 -17240 4330
rect -17062 3308 -16962 4330
rect -17062 3252 -17040 3308
rect -16984 3252 -16962 3308
rect -17062 3230 -16962 3252
rect -17340 1272 -17318 1328
rect -17262 1272 -17240 1328
rect -17340 1128 -17240 1272
rect -17340 1072 -17318 1128
rect -17262 1072 -17240 1128
rect -17340 1050 -17240 1072
rect -16744 748 -16644 4330
rect -16584 2908 -16484 4330
rect -16584 2852 -16562 2908
rect -16506 2852 -16484 2908
rect -16584 2830 -16484 2852
rect -8892 3108 -8792 3130
rect -8892 3052 -8870 3108
rect -8814 3052 -8792 3108
rect -16744 692 -16722 748
rect -16666 692 -16644 748
rect -16744 670 -16644 692
rect -8892 -50 -8792 3052
rect -6493 2708 -6393 2730
rect -6493 2652 -6471 2708
rect -6415 2652 -6393 2708
rect -7309 2248 -7209 2270
rect -7309 2192 -7287 2248
rect -7231 2192 -7209 2248
rect -7309 2048 -7209 2192
rect -7309 1992 -7287 2048
rect -7231 1992 -7209 2048
rect -8583 1588 -8483 1610
rect -8583 1532 -8561 1588
rect -8505 1532 -8483 1588
rect -8583 -50 -8483 1532
rect -7309 -50 -7209 1992
rect -6493 -50 -6393 2652
rect -1239 2248 -1139 4340
rect -1239 2192 -1217 2248
rect -1161 2192 -1139 2248
rect -1239 2048 -1139 2192
rect -1239 1992 -1217 2048
rect -1161 1992 -1139 2048
rect -1239 1970 -1139 1992
rect -850 2508 -750 2530
rect -850 2452 -828 2508
rect -772 2452 -750 2508
rect -4928 1588 -4828 1610
rect -4928 1532 -4906 1588
rect -4850 1532 -4828 1588
rect -5206 1328 -5106 1350
rect -5206 1272 -5184 1328
rect -5128 1272 -5106 1328
rect -5206 1128 -5106 1272
rect -5206 1072 -5184 1128
rect -5128 1072 -5106 1128
rect -5206 -50 -5106 1072
rect -4928 -50 -4828 1532
rect -3490 1328 -3390 1350
rect -3490 1272 -3468 1328
rect -3412 1272 -3390 1328
rect -3490 1128 -3390 1272
rect -3490 1072 -3468 1128
rect -3412 1072 -3390 1128
rect -4610 748 -4510 770
rect -4610 692 -4588 748
rect -4532 692 -4510 748
rect -4610 -50 -4510 692
rect -4450 428 -4350 450
rect -4450 372 -4428 428
rect -4372 372 -4350 428
rect -4450 -50 -4350 372
rect -3490 -20 -3390 1072
rect -850 -20 -750 2452
rect -639 770 -539 4340
rect -399 3308 -299 4340
rect 1069 3948 1169 4340
rect 1069 3892 1091 3948
rect 1147 3892 1169 3948
rect 1069 3870 1169 3892
rect -399 3252 -377 3308
rect -321 3252 -299 3308
rect -399 3230 -299 3252
rect -650 748 -539 770
rect -650 692 -628 748
rect -561 692 -539 748
rect -650 670 -539 692
rect -450 2908 -350 2930
rect -450 2852 -428 2908
rect -372 2852 -350 2908
rect -650 -20 -550 670
rect -450 -20 -350 2852
rect 150 2708 250 2730
rect 150 2652 172 2708
rect 228 2652 250 2708
rect -50 748 50 770
rect -50 692 -28 748
rect 28 692 50 748
rect -250 428 -150 450
rect -250 372 -228 428
rect -172 372 -150 428
rect -250 -20 -150 372
rect -50 -20 50 692
rect 150 -20 250 2652
rect 1950 428 2050 4340
rect 2150 748 2250 4340
rect 2350 1588 2450 4340
rect 14798 3948 14898 3970
rect 14798 3892 14820 3948
rect 14876 3892 14898 3948
rect 2350 1532 2372 1588
rect 2428 1532 2450 1588
rect 2350 1510 2450 1532
rect 3770 3628 3870 3650
rect 3770 3572 3792 3628
rect 3848 3572 3870 3628
rect 2150 692 2172 748
rect 2228 692 2250 748
rect 2150 670 2250 692
rect 1950 372 1972 428
rect 2028 372 2050 428
rect 1950 350 2050 372
rect 3770 -50 3870 3572
rect 4429 2248 4529 2270
rect 4429 2192 4451 2248
rect 4507 2192 4529 2248
rect 4429 2048 4529 2192
rect 4429 1992 4451 2048
rect 4507 1992 4529 2048
rect 4429 -50 4529 1992
rect 13988 1788 14088 1810
rect 13988 1732 14010 1788
rect 14066 1732 14088 1788
rect 12988 1328 13088 1350
rect 12988 1272 13010 1328
rect 13066 1272 13088 1328
rect 12988 1128 13088 1272
rect 12988 1072 13010 1128
rect 13066 1072 13088 1128
rect 5089 748 5189 770
rect 5089 692 5111 748
rect 5167 692 5189 748
rect 5089 -50 5189 692
rect 12988 -50 13088 1072
rect 13988 -50 14088 1732
rect 14798 -50 14898 3892
rect 20904 3628 21004 4380
rect 21104 4152 21204 4170
rect 21104 4088 21122 4152
rect 21186 4088 21204 4152
rect 21104 3948 21204 4088
rect 21104 3892 21126 3948
rect 21182 3892 21204 3948
rect 21104 3870 21204 3892
rect 20904 3572 20926 3628
rect 20982 3572 21004 3628
rect 20904 3550 21004 3572
rect 20036 3308 20136 3330
rect 20036 3252 20058 3308
rect 20114 3252 20136 3308
rect 19036 2248 19136 2270
rect 19036 2192 19058 2248
rect 19114 2192 19136 2248
rect 19036 2048 19136 2192
rect 19036 1992 19058 2048
rect 19114 1992 19136 2048
rect 15798 1788 15898 1810
rect 15798 1732 15820 1788
rect 15876 1732 15898 1788
rect 15398 1328 15498 1350
rect 15398 1272 15420 1328
rect 15476 1272 15498 1328
rect 15398 1128 15498 1272
rect 15398 1072 15420 1128
rect 15476 1072 15498 1128
rect 15398 -50 15498 1072
rect 15798 -50 15898 1732
rect 18389 1588 18489 1610
rect 18389 1532 18411 1588
rect 18467 1532 18489 1588
rect 16399 748 16499 770
rect 16399 692 16421 748
rect 16477 692 16499 748
rect 16399 -50 16499 692
rect 18389 -50 18489 1532
rect 18618 748 18718 770
rect 18618 692 18640 748
rect 18696 692 18718 748
rect 18618 -50 18718 692
rect 19036 -50 19136 1992
rect 20036 -50 20136 3252
rect 35174 3108 35274 3130
rect 35174 3052 35196 3108
rect 35252 3052 35274 3108
rect 24274 2248 24374 2270
rect 24274 2192 24296 2248
rect 24352 2192 24374 2248
rect 24274 2048 24374 2192
rect 24274 1992 24296 2048
rect 24352 1992 24374 2048
rect 21036 1788 21136 1810
rect 21036 1732 21058 1788
rect 21114 1732 21136 1788
rect 20636 1328 20736 1350
rect 20636 1272 20658 1328
rect 20714 1272 20736 1328
rect 20636 1128 20736 1272
rect 20636 1072 20658 1128
rect 20714 1072 20736 1128
rect 20636 -50 20736 1072
rect 21036 -50 21136 1732
rect 21637 748 21737 770
rect 21637 692 21659 748
rect 21715 692 21737 748
rect 21637 -50 21737 692
rect 23856 748 23956 770
rect 23856 692 23878 748
rect 23934 692 23956 748
rect 23627 428 23727 450
rect 23627 372 23649 428
rect 23705 372 23727 428
rect 23627 -50 23727 372
rect 23856 -50 23956 692
rect 24274 -50 24374 1992
rect 25214 2248 25314 2270
rect 25214 2192 25236 2248
rect 25292 2192 25314 2248
rect 25214 2048 25314 2192
rect 25214 1992 25236 2048
rect 25292 1992 25314 2048
rect 25214 -100 25314 1992
rect 30184 2248 30284 2270
rect 30184 2192 30206 2248
rect 30262 2192 30284 2248
rect 30184 2048 30284 2192
rect 30184 1992 30206 2048
rect 30262 1992 30284 2048
rect 25414 1588 25514 1610
rect 25414 1532 25436 1588
rect 25492 1532 25514 1588
rect 25414 192 25514 1532
rect 25414 128 25432 192
rect 25496 128 25514 192
rect 25414 110 25514 128
rect 30184 -100 30284 1992
rect 30384 428 30484 450
rect 30384 372 30406 428
rect 30462 372 30484 428
rect 30384 192 30484 372
rect 30384 128 30402 192
rect 30466 128 30484 192
rect 30384 110 30484 128
rect 35174 -50 35274 3052
rect 35912 2248 36012 2270
rect 35912 2192 35934 2248
rect 35990 2192 36012 2248
rect 35912 2048 36012 2192
rect 35912 1992 35934 2048
rect 35990 1992 36012 2048
rect 35912 -50 36012 1992
rect 40534 1788 40634 1810
rect 40534 1732 40556 1788
rect 40612 1732 40634 1788
rect 38602 1328 38702 1350
rect 38602 1272 38624 1328
rect 38680 1272 38702 1328
rect 38602 1128 38702 1272
rect 38602 1072 38624 1128
rect 38680 1072 38702 1128
rect 38602 -50 38702 1072
rect 40534 -50 40634 1732
<< via3 >>
rect -22028 4088 -21964 4152
rect -38446 128 -38382 192
rect -34012 128 -33948 192
rect 21122 4088 21186 4152
rect 25432 128 25496 192
rect 30402 128 30466 192
<< metal4 >>
rect -22046 4152 -21946 4430
rect -22046 4088 -22028 4152
rect -21964 4088 -21946 4152
rect -22046 4070 -21946 4088
rect 21104 4152 21204 4430
rect 21104 4088 21122 4152
rect 21186 4088 21204 4152
rect 21104 4070 21204 4088
rect -38464 192 -38364 210
rect -38464 128 -38446 192
rect -38382 128 -38364 192
rect -38464 -150 -38364 128
rect -34030 192 -33930 210
rect -34030 128 -34012 192
rect -33948 128 -33930 192
rect -34030 -150 -33930 128
rect 25414 192 25514 210
rect 25414 128 25432 192
rect 25496 128 25514 192
rect 25414 -150 25514 128
rect 30384 192 30484 210
rect 30384 128 30402 192
rect 30466 128 30484 192
rect 30384 -150 30484 128
use bias  bias_MR
timestamp 1798070400
transform -1 0 40184 0 1 -1480
box -500 -360 5080 1480
use booster_n  booster_n_MGB1
timestamp 1798070400
transform -1 0 -16454 0 -1 7744
box 0 -300 4642 3464
use booster_n  booster_n_MGB2
timestamp 1798070400
transform -1 0 -4320 0 1 -3464
box 0 -300 4642 3464
use booster_p  booster_p_MGB3
timestamp 1798070400
transform -1 0 24564 0 1 -3464
box 0 -300 4638 3464
use booster_p  booster_p_MGB4
timestamp 1798070400
transform -1 0 19326 0 1 -3464
box 0 -300 4638 3464
use cap_unit  cap_unit_CC1_1
timestamp 1798070400
transform 1 0 -42096 0 1 4280
box 0 0 3400 3448
use cap_unit  cap_unit_CC1_2
timestamp 1798070400
transform 1 0 -38696 0 1 4280
box 0 0 3400 3448
use cap_unit  cap_unit_CC1_3
timestamp 1798070400
transform 1 0 -35296 0 1 4280
box 0 0 3400 3448
use cap_unit  cap_unit_CC1_4
timestamp 1798070400
transform 1 0 -31896 0 1 4280
box 0 0 3400 3448
use cap_unit  cap_unit_CC1_5
timestamp 1798070400
transform 1 0 -28496 0 1 4280
box 0 0 3400 3448
use cap_unit  cap_unit_CC1_6
timestamp 1798070400
transform 1 0 -25096 0 1 4280
box 0 0 3400 3448
use cap_unit  cap_unit_CC2_1
timestamp 1798070400
transform -1 0 24254 0 1 4280
box 0 0 3400 3448
use cap_unit  cap_unit_CC2_2
timestamp 1798070400
transform -1 0 27654 0 1 4280
box 0 0 3400 3448
use cap_unit  cap_unit_CC2_3
timestamp 1798070400
transform -1 0 31054 0 1 4280
box 0 0 3400 3448
use cap_unit  cap_unit_CC2_4
timestamp 1798070400
transform -1 0 34454 0 1 4280
box 0 0 3400 3448
use cap_unit  cap_unit_CC2_5
timestamp 1798070400
transform -1 0 37854 0 1 4280
box 0 0 3400 3448
use cap_unit  cap_unit_CC2_6
timestamp 1798070400
transform -1 0 41254 0 1 4280
box 0 0 3400 3448
use cascode_n  cascode_n_M3
timestamp 1798070400
transform 1 0 -3440 0 1 -1480
box -280 -200 6560 1480
use cgb_n  cgb_n_CGB1
timestamp 1798070400
transform 1 0 -41948 0 -1 0
box 0 0 3834 3882
use cgb_n  cgb_n_CGB2
timestamp 1798070400
transform 1 0 -37514 0 -1 0
box 0 0 3834 3882
use cgb_p  cgb_p_CGB3
timestamp 1798070400
transform -1 0 34504 0 -1 0
box 0 0 4370 4418
use cgb_p  cgb_p_CGB4
timestamp 1798070400
transform -1 0 29534 0 -1 0
box 0 0 4370 4418
use input_pair  input_pair_M1
timestamp 1798070400
transform 1 0 -32800 0 1 -4174
box -280 -200 23238 4174
use mirror  mirror_M5
timestamp 1798070400
transform 1 0 2200 0 -1 7000
box -18054 -420 18054 2720
use second_stage  second_stage_M10
timestamp 1798070400
transform -1 0 13538 0 1 -10820
box -550 -260 9818 10820
<< labels >>
rlabel metal2 -42236 1560 -42236 1560 0 inp
port 1 nsew
rlabel metal2 -42236 720 -42236 720 0 inn
port 2 nsew
rlabel metal2 -21836 3600 -21836 3600 0 out
port 3 nsew
rlabel metal2 -42236 1760 -42236 1760 0 ibias
port 4 nsew
rlabel metal2 -42236 2120 -42236 2120 0 vdd
port 5 nsew
rlabel metal2 -42236 1200 -42236 1200 0 vss
port 6 nsew
rlabel metal2 -10627 720 -10627 720 0 tail
rlabel metal2 -12760 400 -12760 400 0 n1
rlabel metal2 -8467 2880 -8467 2880 0 n1a
rlabel metal2 3670 720 3670 720 0 n2
rlabel metal2 7983 3920 7983 3920 0 n3
rlabel metal2 9869 3280 9869 3280 0 n3a
rlabel metal2 -670 720 -670 720 0 n4
rlabel metal2 -28495 2480 -28495 2480 0 g3
rlabel metal2 -20212 2680 -20212 2680 0 g4
rlabel metal2 12838 400 12838 400 0 g7
rlabel metal2 10420 1560 10420 1560 0 g8
<< end >>
