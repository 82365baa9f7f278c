magic
tech sky130A
magscale 1 2
timestamp 1798070400
<< checkpaint >>
rect 2668 2374 5776 2386
rect -1260 -1260 5776 2374
rect 2668 -1296 5776 -1260
<< nwell >>
rect 3564 -360 4880 1480
<< mvnmos >>
rect 58 26 458 1026
rect 516 26 916 1026
rect 974 26 1374 1026
rect 1432 26 1832 1026
rect 1890 26 2290 1026
rect 2606 26 3006 1026
<< mvpmos >>
rect 4022 26 4422 1026
<< mvndiff >>
rect 0 1014 58 1026
rect 0 38 12 1014
rect 46 38 58 1014
rect 0 26 58 38
rect 458 1014 516 1026
rect 458 38 470 1014
rect 504 38 516 1014
rect 458 26 516 38
rect 916 1014 974 1026
rect 916 38 928 1014
rect 962 38 974 1014
rect 916 26 974 38
rect 1374 1014 1432 1026
rect 1374 38 1386 1014
rect 1420 38 1432 1014
rect 1374 26 1432 38
rect 1832 1014 1890 1026
rect 1832 38 1844 1014
rect 1878 38 1890 1014
rect 1832 26 1890 38
rect 2290 1014 2348 1026
rect 2290 38 2302 1014
rect 2336 38 2348 1014
rect 2290 26 2348 38
rect 2548 1014 2606 1026
rect 2548 38 2560 1014
rect 2594 38 2606 1014
rect 2548 26 2606 38
rect 3006 1014 3064 1026
rect 3006 38 3018 1014
rect 3052 38 3064 1014
rect 3006 26 3064 38
<< mvpdiff >>
rect 3964 1014 4022 1026
rect 3964 38 3976 1014
rect 4010 38 4022 1014
rect 3964 26 4022 38
rect 4422 1014 4480 1026
rect 4422 38 4434 1014
rect 4468 38 4480 1014
rect 4422 26 4480 38
<< mvndiffc >>
rect 12 38 46 1014
rect 470 38 504 1014
rect 928 38 962 1014
rect 1386 38 1420 1014
rect 1844 38 1878 1014
rect 2302 38 2336 1014
rect 2560 38 2594 1014
rect 3018 38 3052 1014
<< mvpdiffc >>
rect 3976 38 4010 1014
rect 4434 38 4468 1014
<< mvpsubdiff >>
rect -300 1264 3364 1380
rect -300 -144 -184 1264
rect -150 1180 3214 1230
rect -150 -60 -100 1180
rect 3164 -60 3214 1180
rect -150 -110 3214 -60
rect 3248 -144 3364 1264
rect -300 -260 3364 -144
<< mvnsubdiff >>
rect 3664 1264 4780 1380
rect 3664 -144 3780 1264
rect 3814 1180 4630 1230
rect 3814 -60 3864 1180
rect 4580 -60 4630 1180
rect 3814 -110 4630 -60
rect 4664 -144 4780 1264
rect 3664 -260 4780 -144
<< mvpsubdiffcont >>
rect -184 1230 3248 1264
rect -184 -110 -150 1230
rect 3214 -110 3248 1230
rect -184 -144 3248 -110
<< mvnsubdiffcont >>
rect 3780 1230 4664 1264
rect 3780 -110 3814 1230
rect 4630 -110 4664 1230
rect 3780 -144 4664 -110
<< poly >>
rect 58 1098 458 1114
rect 58 1064 74 1098
rect 442 1064 458 1098
rect 58 1026 458 1064
rect 516 1098 916 1114
rect 516 1064 532 1098
rect 900 1064 916 1098
rect 516 1026 916 1064
rect 974 1098 1374 1114
rect 974 1064 990 1098
rect 1358 1064 1374 1098
rect 974 1026 1374 1064
rect 1432 1098 1832 1114
rect 1432 1064 1448 1098
rect 1816 1064 1832 1098
rect 1432 1026 1832 1064
rect 1890 1098 2290 1114
rect 1890 1064 1906 1098
rect 2274 1064 2290 1098
rect 1890 1026 2290 1064
rect 2606 1098 3006 1114
rect 2606 1064 2622 1098
rect 2990 1064 3006 1098
rect 2606 1026 3006 1064
rect 58 0 458 26
rect 516 0 916 26
rect 974 0 1374 26
rect 1432 0 1832 26
rect 1890 0 2290 26
rect 2606 0 3006 26
rect 4022 1107 4422 1123
rect 4022 1073 4038 1107
rect 4406 1073 4422 1107
rect 4022 1026 4422 1073
rect 4022 0 4422 26
<< polycont >>
rect 74 1064 442 1098
rect 532 1064 900 1098
rect 990 1064 1358 1098
rect 1448 1064 1816 1098
rect 1906 1064 2274 1098
rect 2622 1064 2990 1098
rect 4038 1073 4406 1107
<< locali >>
rect -280 1340 3344 1360
rect -280 -220 -260 1340
rect -226 1264 3290 1306
rect -226 -144 -184 1264
rect -150 1200 3214 1230
rect -150 -80 -120 1200
rect 58 1064 74 1098
rect 442 1064 458 1098
rect 516 1064 532 1098
rect 900 1064 916 1098
rect 974 1064 990 1098
rect 1358 1064 1374 1098
rect 1432 1064 1448 1098
rect 1816 1064 1832 1098
rect 1890 1064 1906 1098
rect 2274 1064 2290 1098
rect 2606 1064 2622 1098
rect 2990 1064 3006 1098
rect 12 1014 46 1030
rect 12 22 46 38
rect 470 1014 504 1030
rect 470 22 504 38
rect 928 1014 962 1030
rect 928 22 962 38
rect 1386 1014 1420 1030
rect 1386 22 1420 38
rect 1844 1014 1878 1030
rect 1844 22 1878 38
rect 2302 1014 2336 1030
rect 2302 22 2336 38
rect 2560 1014 2594 1030
rect 2560 22 2594 38
rect 3018 1014 3052 1030
rect 3018 22 3052 38
rect 3184 -80 3214 1200
rect -150 -110 3214 -80
rect 3248 -144 3290 1264
rect -226 -186 3290 -144
rect 3324 -220 3344 1340
rect -280 -240 3344 -220
rect 3684 1340 4760 1360
rect 3684 -220 3704 1340
rect 3738 1264 4706 1306
rect 3738 -144 3780 1264
rect 3814 1200 4630 1230
rect 3814 -80 3844 1200
rect 4022 1073 4038 1107
rect 4406 1073 4422 1107
rect 3976 1014 4010 1030
rect 3976 22 4010 38
rect 4434 1014 4468 1030
rect 4434 22 4468 38
rect 4600 -80 4630 1200
rect 3814 -110 4630 -80
rect 4664 -144 4706 1264
rect 3738 -186 4706 -144
rect 4740 -220 4760 1340
rect 3684 -240 4760 -220
<< viali >>
rect -260 1306 3324 1340
rect -260 -186 -226 1306
rect 74 1064 442 1098
rect 532 1064 900 1098
rect 990 1064 1358 1098
rect 1448 1064 1816 1098
rect 1906 1064 2274 1098
rect 2622 1064 2990 1098
rect 12 38 46 1014
rect 470 38 504 1014
rect 928 38 962 1014
rect 1386 38 1420 1014
rect 1844 38 1878 1014
rect 2302 38 2336 1014
rect 2560 38 2594 1014
rect 3018 38 3052 1014
rect 3290 -186 3324 1306
rect -260 -220 3324 -186
rect 3704 1306 4740 1340
rect 3704 -186 3738 1306
rect 4038 1073 4406 1107
rect 3976 38 4010 1014
rect 4434 38 4468 1014
rect 4706 -186 4740 1306
rect 3704 -220 4740 -186
<< metal1 >>
rect -280 1346 3344 1360
rect -280 1340 1506 1346
rect 1558 1340 3344 1346
rect -280 -220 -260 1340
rect -226 1294 1506 1306
rect 1558 1294 3290 1306
rect -226 1280 3290 1294
rect -226 -160 -200 1280
rect 6 1116 3058 1122
rect 6 1098 94 1116
rect 146 1098 3058 1116
rect 6 1064 74 1098
rect 442 1064 532 1098
rect 900 1064 990 1098
rect 1358 1064 1448 1098
rect 1816 1064 1906 1098
rect 2274 1064 2622 1098
rect 2990 1064 3058 1098
rect 6 1058 3058 1064
rect 6 1014 52 1026
rect 6 38 12 1014
rect 46 38 52 1014
rect 6 -160 52 38
rect 464 1014 510 1058
rect 464 38 470 1014
rect 504 38 510 1014
rect 464 26 510 38
rect 922 1014 968 1026
rect 922 38 928 1014
rect 962 38 968 1014
rect 922 -160 968 38
rect 1380 1014 1426 1058
rect 1380 38 1386 1014
rect 1420 38 1426 1014
rect 1380 26 1426 38
rect 1838 1014 1884 1026
rect 1838 38 1844 1014
rect 1878 38 1884 1014
rect 1838 -160 1884 38
rect 2296 1014 2342 1058
rect 2296 38 2302 1014
rect 2336 38 2342 1014
rect 2296 26 2342 38
rect 2554 1014 2600 1026
rect 2554 38 2560 1014
rect 2594 38 2600 1014
rect 3012 1014 3058 1026
rect 3012 532 3018 1014
rect 3003 526 3018 532
rect 3052 532 3058 1014
rect 3052 526 3067 532
rect 3003 474 3009 526
rect 3061 474 3067 526
rect 3003 468 3018 474
rect 2554 -160 2600 38
rect 3012 38 3018 468
rect 3052 468 3067 474
rect 3052 38 3058 468
rect 3012 26 3058 38
rect 3264 -160 3290 1280
rect -226 -186 3290 -160
rect 3324 -220 3344 1340
rect -280 -240 3344 -220
rect 3684 1346 4760 1360
rect 3684 1340 4196 1346
rect 4248 1340 4760 1346
rect 3684 -220 3704 1340
rect 3738 1294 4196 1306
rect 4248 1294 4706 1306
rect 3738 1280 4706 1294
rect 3738 -160 3764 1280
rect 3970 1107 4474 1122
rect 3970 1073 4038 1107
rect 4406 1073 4474 1107
rect 3970 1058 4474 1073
rect 3970 1014 4016 1026
rect 3970 38 3976 1014
rect 4010 38 4016 1014
rect 4428 1014 4474 1058
rect 4428 532 4434 1014
rect 4419 526 4434 532
rect 4468 532 4474 1014
rect 4468 526 4483 532
rect 4419 474 4425 526
rect 4477 474 4483 526
rect 4419 468 4434 474
rect 3970 -160 4016 38
rect 4428 38 4434 468
rect 4468 468 4483 474
rect 4468 38 4474 468
rect 4428 26 4474 38
rect 4680 -160 4706 1280
rect 3738 -186 4706 -160
rect 4740 -220 4760 1340
rect 3684 -240 4760 -220
<< via1 >>
rect 1506 1340 1558 1346
rect 1506 1306 1558 1340
rect 1506 1294 1558 1306
rect 94 1098 146 1116
rect 94 1064 146 1098
rect 3009 474 3018 526
rect 3018 474 3052 526
rect 3052 474 3061 526
rect 4196 1340 4248 1346
rect 4196 1306 4248 1340
rect 4196 1294 4248 1306
rect 4425 474 4434 526
rect 4434 474 4468 526
rect 4468 474 4477 526
<< metal2 >>
rect 1492 1348 1572 1360
rect 1492 1292 1504 1348
rect 1560 1292 1572 1348
rect 1492 1280 1572 1292
rect 4182 1348 4262 1360
rect 4182 1292 4194 1348
rect 4250 1292 4262 1348
rect 4182 1280 4262 1292
rect -500 1118 152 1140
rect -500 1062 -428 1118
rect -372 1116 152 1118
rect -372 1064 94 1116
rect 146 1064 152 1116
rect -372 1062 152 1064
rect -500 1040 152 1062
rect 2985 528 5080 550
rect 2985 526 4932 528
rect 2985 474 3009 526
rect 3061 474 4425 526
rect 4477 474 4932 526
rect 2985 472 4932 474
rect 4988 472 5080 528
rect 2985 450 5080 472
<< via2 >>
rect 1504 1346 1560 1348
rect 1504 1294 1506 1346
rect 1506 1294 1558 1346
rect 1558 1294 1560 1346
rect 1504 1292 1560 1294
rect 4194 1346 4250 1348
rect 4194 1294 4196 1346
rect 4196 1294 4248 1346
rect 4248 1294 4250 1346
rect 4194 1292 4250 1294
rect -428 1062 -372 1118
rect 4932 472 4988 528
<< metal3 >>
rect -450 1118 -350 1480
rect 1482 1348 1582 1480
rect 1482 1292 1504 1348
rect 1560 1292 1582 1348
rect 1482 1270 1582 1292
rect 4172 1348 4272 1480
rect 4172 1292 4194 1348
rect 4250 1292 4272 1348
rect 4172 1270 4272 1292
rect -450 1062 -428 1118
rect -372 1062 -350 1118
rect -450 1040 -350 1062
rect 4910 528 5010 1480
rect 4910 472 4932 528
rect 4988 472 5010 528
rect 4910 450 5010 472
<< labels >>
rlabel metal3 -400 1430 -400 1430 0 ibias
port 1 nsew
rlabel metal3 4960 1430 4960 1430 0 vbp
port 2 nsew
rlabel metal3 4222 1430 4222 1430 0 vdd
port 3 nsew
rlabel metal3 1532 1430 1532 1430 0 vss
port 4 nsew
<< end >>
