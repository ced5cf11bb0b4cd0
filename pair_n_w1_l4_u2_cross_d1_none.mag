magic
tech sky130A
magscale 1 2
timestamp 1797932680
<< checkpaint >>
rect -1260 2578 7400 2787
rect -1422 -1469 7400 2578
rect -1422 -1569 6768 -1469
<< mvnmos >>
rect 78 1118 878 1318
rect 956 1118 1756 1318
rect 1834 1118 2634 1318
rect 2712 1118 3512 1318
rect 3590 1118 4390 1318
rect 4468 1118 5268 1318
rect 78 0 878 200
rect 956 0 1756 200
rect 1834 0 2634 200
rect 2712 0 3512 200
rect 3590 0 4390 200
rect 4468 0 5268 200
<< mvndiff >>
rect 0 1306 78 1318
rect 0 1130 22 1306
rect 56 1130 78 1306
rect 0 1118 78 1130
rect 878 1306 956 1318
rect 878 1130 900 1306
rect 934 1130 956 1306
rect 878 1118 956 1130
rect 1756 1306 1834 1318
rect 1756 1130 1778 1306
rect 1812 1130 1834 1306
rect 1756 1118 1834 1130
rect 2634 1306 2712 1318
rect 2634 1130 2656 1306
rect 2690 1130 2712 1306
rect 2634 1118 2712 1130
rect 3512 1306 3590 1318
rect 3512 1130 3534 1306
rect 3568 1130 3590 1306
rect 3512 1118 3590 1130
rect 4390 1306 4468 1318
rect 4390 1130 4412 1306
rect 4446 1130 4468 1306
rect 4390 1118 4468 1130
rect 5268 1306 5346 1318
rect 5268 1130 5290 1306
rect 5324 1130 5346 1306
rect 5268 1118 5346 1130
rect 0 188 78 200
rect 0 12 22 188
rect 56 12 78 188
rect 0 0 78 12
rect 878 188 956 200
rect 878 12 900 188
rect 934 12 956 188
rect 878 0 956 12
rect 1756 188 1834 200
rect 1756 12 1778 188
rect 1812 12 1834 188
rect 1756 0 1834 12
rect 2634 188 2712 200
rect 2634 12 2656 188
rect 2690 12 2712 188
rect 2634 0 2712 12
rect 3512 188 3590 200
rect 3512 12 3534 188
rect 3568 12 3590 188
rect 3512 0 3590 12
rect 4390 188 4468 200
rect 4390 12 4412 188
rect 4446 12 4468 188
rect 4390 0 4468 12
rect 5268 188 5346 200
rect 5268 12 5290 188
rect 5324 12 5346 188
rect 5268 0 5346 12
<< mvndiffc >>
rect 22 1130 56 1306
rect 900 1130 934 1306
rect 1778 1130 1812 1306
rect 2656 1130 2690 1306
rect 3534 1130 3568 1306
rect 4412 1130 4446 1306
rect 5290 1130 5324 1306
rect 22 12 56 188
rect 900 12 934 188
rect 1778 12 1812 188
rect 2656 12 2690 188
rect 3534 12 3568 188
rect 4412 12 4446 188
rect 5290 12 5324 188
<< mvpsubdiff >>
rect -162 1294 -80 1318
rect -162 -285 -138 1294
rect -104 -285 -80 1294
rect 5426 1294 5508 1318
rect -162 -309 -80 -285
rect 5426 -285 5450 1294
rect 5484 -285 5508 1294
rect 5426 -309 5508 -285
<< mvpsubdiffcont >>
rect -138 -285 -104 1294
rect 5450 -285 5484 1294
<< poly >>
rect 78 1412 878 1428
rect 78 1378 461 1412
rect 495 1378 878 1412
rect 78 1318 878 1378
rect 956 1412 1756 1428
rect 956 1378 1339 1412
rect 1373 1378 1756 1412
rect 956 1318 1756 1378
rect 1834 1412 2634 1428
rect 1834 1378 2217 1412
rect 2251 1378 2634 1412
rect 1834 1318 2634 1378
rect 4468 1412 5268 1428
rect 4468 1378 4851 1412
rect 4885 1378 5268 1412
rect 2712 1318 3512 1344
rect 3590 1318 4390 1344
rect 4468 1318 5268 1378
rect 78 1092 878 1118
rect 956 1092 1756 1118
rect 1834 1092 2634 1118
rect 2712 1058 3512 1118
rect 2712 1024 3095 1058
rect 3129 1024 3512 1058
rect 2712 1008 3512 1024
rect 3590 1058 4390 1118
rect 4468 1092 5268 1118
rect 3590 1024 3973 1058
rect 4007 1024 4390 1058
rect 3590 1008 4390 1024
rect 956 294 1756 310
rect 956 260 1339 294
rect 1373 260 1756 294
rect 78 200 878 226
rect 956 200 1756 260
rect 1834 294 2634 310
rect 1834 260 2217 294
rect 2251 260 2634 294
rect 1834 200 2634 260
rect 2712 200 3512 226
rect 3590 200 4390 226
rect 4468 200 5268 226
rect 78 -60 878 0
rect 956 -26 1756 0
rect 1834 -26 2634 0
rect 78 -94 461 -60
rect 495 -94 878 -60
rect 78 -110 878 -94
rect 2712 -60 3512 0
rect 2712 -94 3095 -60
rect 3129 -94 3512 -60
rect 2712 -110 3512 -94
rect 3590 -60 4390 0
rect 3590 -94 3973 -60
rect 4007 -94 4390 -60
rect 3590 -110 4390 -94
rect 4468 -60 5268 0
rect 4468 -94 4851 -60
rect 4885 -94 5268 -60
rect 4468 -110 5268 -94
<< polycont >>
rect 461 1378 495 1412
rect 1339 1378 1373 1412
rect 2217 1378 2251 1412
rect 4851 1378 4885 1412
rect 3095 1024 3129 1058
rect 3973 1024 4007 1058
rect 1339 260 1373 294
rect 2217 260 2251 294
rect 461 -94 495 -60
rect 3095 -94 3129 -60
rect 3973 -94 4007 -60
rect 4851 -94 4885 -60
<< locali >>
rect 22 1412 56 1478
rect 900 1412 934 1478
rect 22 1378 461 1412
rect 495 1378 934 1412
rect 1323 1378 1339 1412
rect 1373 1378 1389 1412
rect 2201 1378 2217 1412
rect 2251 1378 2267 1412
rect -138 1294 -104 1310
rect 22 1306 56 1378
rect 22 1114 56 1130
rect 900 1306 934 1378
rect 900 1114 934 1130
rect 1778 1306 1812 1322
rect 1778 858 1812 1130
rect 2656 1306 2690 1478
rect 4412 1412 4446 1478
rect 5290 1412 5324 1478
rect 4412 1378 4851 1412
rect 4885 1378 5324 1412
rect 2656 1114 2690 1130
rect 3534 1306 3568 1322
rect 3079 1024 3095 1058
rect 3129 1024 3145 1058
rect 3534 958 3568 1130
rect 4412 1306 4446 1378
rect 4412 1114 4446 1130
rect 5290 1306 5324 1378
rect 5290 1114 5324 1130
rect 5450 1294 5484 1310
rect 3957 1024 3973 1058
rect 4007 1024 4023 1058
rect 1323 260 1339 294
rect 1373 260 1389 294
rect 22 188 56 204
rect 22 -60 56 12
rect 900 188 934 204
rect 900 -60 934 12
rect 1778 188 1812 360
rect 2201 260 2217 294
rect 2251 260 2267 294
rect 1778 -4 1812 12
rect 2656 188 2690 204
rect 22 -94 461 -60
rect 495 -94 934 -60
rect 22 -160 56 -94
rect 900 -160 934 -94
rect 2656 -160 2690 12
rect 3534 188 3568 460
rect 3534 -4 3568 12
rect 4412 188 4446 204
rect 4412 -60 4446 12
rect 5290 188 5324 204
rect 5290 -60 5324 12
rect 3079 -94 3095 -60
rect 3129 -94 3145 -60
rect 3957 -94 3973 -60
rect 4007 -94 4023 -60
rect 4412 -94 4851 -60
rect 4885 -94 5324 -60
rect 4412 -160 4446 -94
rect 5290 -160 5324 -94
rect -138 -301 -104 -294
rect 5450 -301 5484 -294
<< viali >>
rect 22 1478 56 1512
rect 900 1478 934 1512
rect 2656 1478 2690 1512
rect 1339 1378 1373 1412
rect 2217 1378 2251 1412
rect -138 -285 -104 1294
rect 4412 1478 4446 1512
rect 5290 1478 5324 1512
rect 3095 1024 3129 1058
rect 3973 1024 4007 1058
rect 3534 924 3568 958
rect 1778 824 1812 858
rect 3534 460 3568 494
rect 1778 360 1812 394
rect 1339 260 1373 294
rect 2217 260 2251 294
rect 22 -194 56 -160
rect 900 -194 934 -160
rect 3095 -94 3129 -60
rect 3973 -94 4007 -60
rect 2656 -194 2690 -160
rect 4412 -194 4446 -160
rect 5290 -194 5324 -160
rect -138 -294 -104 -285
rect 5450 -285 5484 1294
rect 5450 -294 5484 -285
<< metal1 >>
rect 10 1521 68 1527
rect 10 1469 13 1521
rect 65 1469 68 1521
rect 10 1463 68 1469
rect 888 1521 946 1527
rect 888 1469 891 1521
rect 943 1469 946 1521
rect 888 1463 946 1469
rect 2644 1521 2702 1527
rect 2644 1469 2647 1521
rect 2699 1469 2702 1521
rect 2644 1463 2702 1469
rect 4400 1521 4458 1527
rect 4400 1469 4403 1521
rect 4455 1469 4458 1521
rect 4400 1463 4458 1469
rect 5278 1521 5336 1527
rect 5278 1469 5281 1521
rect 5333 1469 5336 1521
rect 5278 1463 5336 1469
rect 6076 1521 6140 1527
rect 6076 1469 6082 1521
rect 6134 1469 6140 1521
rect 1327 1421 1385 1427
rect 1327 1369 1330 1421
rect 1382 1369 1385 1421
rect 1327 1363 1385 1369
rect 2205 1421 2263 1427
rect 2205 1369 2208 1421
rect 2260 1369 2263 1421
rect 2205 1363 2263 1369
rect 5956 1421 6020 1427
rect 5956 1369 5962 1421
rect 6014 1369 6020 1421
rect -150 1294 -92 1306
rect -150 -251 -138 1294
rect -104 -251 -92 1294
rect 5438 1294 5496 1306
rect 3083 1067 3141 1073
rect 3083 1015 3086 1067
rect 3138 1015 3141 1067
rect 3083 1009 3141 1015
rect 3961 1067 4019 1073
rect 3961 1015 3964 1067
rect 4016 1015 4019 1067
rect 3961 1009 4019 1015
rect 3522 967 3580 973
rect 3522 915 3525 967
rect 3577 915 3580 967
rect 3522 909 3580 915
rect 1766 867 1824 873
rect 1766 815 1769 867
rect 1821 815 1824 867
rect 1766 809 1824 815
rect 3522 503 3580 509
rect 3522 451 3525 503
rect 3577 451 3580 503
rect 3522 445 3580 451
rect 1766 403 1824 409
rect 1766 351 1769 403
rect 1821 351 1824 403
rect 1766 345 1824 351
rect 1327 303 1385 309
rect 1327 251 1330 303
rect 1382 251 1385 303
rect 1327 245 1385 251
rect 2205 303 2263 309
rect 2205 251 2208 303
rect 2260 251 2263 303
rect 2205 245 2263 251
rect 3083 -51 3141 -45
rect 3083 -103 3086 -51
rect 3138 -103 3141 -51
rect 3083 -109 3141 -103
rect 3961 -51 4019 -45
rect 3961 -103 3964 -51
rect 4016 -103 4019 -51
rect 3961 -109 4019 -103
rect 10 -151 68 -145
rect 10 -203 13 -151
rect 65 -203 68 -151
rect 10 -209 68 -203
rect 888 -151 946 -145
rect 888 -203 891 -151
rect 943 -203 946 -151
rect 888 -209 946 -203
rect 2644 -151 2702 -145
rect 2644 -203 2647 -151
rect 2699 -203 2702 -151
rect 2644 -209 2702 -203
rect 4400 -151 4458 -145
rect 4400 -203 4403 -151
rect 4455 -203 4458 -151
rect 4400 -209 4458 -203
rect 5278 -151 5336 -145
rect 5278 -203 5281 -151
rect 5333 -203 5336 -151
rect 5278 -209 5336 -203
rect -150 -303 -147 -251
rect -95 -303 -92 -251
rect -150 -309 -92 -303
rect 5438 -251 5450 1294
rect 5484 -251 5496 1294
rect 5596 1067 5660 1073
rect 5596 1015 5602 1067
rect 5654 1015 5660 1067
rect 5596 303 5660 1015
rect 5716 967 5780 973
rect 5716 915 5722 967
rect 5774 915 5780 967
rect 5716 403 5780 915
rect 5836 867 5900 873
rect 5836 815 5842 867
rect 5894 815 5900 867
rect 5836 503 5900 815
rect 5836 451 5842 503
rect 5894 451 5900 503
rect 5836 445 5900 451
rect 5716 351 5722 403
rect 5774 351 5780 403
rect 5716 345 5780 351
rect 5596 251 5602 303
rect 5654 251 5660 303
rect 5596 245 5660 251
rect 5956 -51 6020 1369
rect 5956 -103 5962 -51
rect 6014 -103 6020 -51
rect 5956 -109 6020 -103
rect 6076 -151 6140 1469
rect 6076 -203 6082 -151
rect 6134 -203 6140 -151
rect 6076 -209 6140 -203
rect 5438 -303 5441 -251
rect 5493 -303 5496 -251
rect 5438 -309 5496 -303
<< via1 >>
rect 13 1512 65 1521
rect 13 1478 22 1512
rect 22 1478 56 1512
rect 56 1478 65 1512
rect 13 1469 65 1478
rect 891 1512 943 1521
rect 891 1478 900 1512
rect 900 1478 934 1512
rect 934 1478 943 1512
rect 891 1469 943 1478
rect 2647 1512 2699 1521
rect 2647 1478 2656 1512
rect 2656 1478 2690 1512
rect 2690 1478 2699 1512
rect 2647 1469 2699 1478
rect 4403 1512 4455 1521
rect 4403 1478 4412 1512
rect 4412 1478 4446 1512
rect 4446 1478 4455 1512
rect 4403 1469 4455 1478
rect 5281 1512 5333 1521
rect 5281 1478 5290 1512
rect 5290 1478 5324 1512
rect 5324 1478 5333 1512
rect 5281 1469 5333 1478
rect 6082 1469 6134 1521
rect 1330 1412 1382 1421
rect 1330 1378 1339 1412
rect 1339 1378 1373 1412
rect 1373 1378 1382 1412
rect 1330 1369 1382 1378
rect 2208 1412 2260 1421
rect 2208 1378 2217 1412
rect 2217 1378 2251 1412
rect 2251 1378 2260 1412
rect 2208 1369 2260 1378
rect 5962 1369 6014 1421
rect 3086 1058 3138 1067
rect 3086 1024 3095 1058
rect 3095 1024 3129 1058
rect 3129 1024 3138 1058
rect 3086 1015 3138 1024
rect 3964 1058 4016 1067
rect 3964 1024 3973 1058
rect 3973 1024 4007 1058
rect 4007 1024 4016 1058
rect 3964 1015 4016 1024
rect 3525 958 3577 967
rect 3525 924 3534 958
rect 3534 924 3568 958
rect 3568 924 3577 958
rect 3525 915 3577 924
rect 1769 858 1821 867
rect 1769 824 1778 858
rect 1778 824 1812 858
rect 1812 824 1821 858
rect 1769 815 1821 824
rect 3525 494 3577 503
rect 3525 460 3534 494
rect 3534 460 3568 494
rect 3568 460 3577 494
rect 3525 451 3577 460
rect 1769 394 1821 403
rect 1769 360 1778 394
rect 1778 360 1812 394
rect 1812 360 1821 394
rect 1769 351 1821 360
rect 1330 294 1382 303
rect 1330 260 1339 294
rect 1339 260 1373 294
rect 1373 260 1382 294
rect 1330 251 1382 260
rect 2208 294 2260 303
rect 2208 260 2217 294
rect 2217 260 2251 294
rect 2251 260 2260 294
rect 2208 251 2260 260
rect 3086 -60 3138 -51
rect 3086 -94 3095 -60
rect 3095 -94 3129 -60
rect 3129 -94 3138 -60
rect 3086 -103 3138 -94
rect 3964 -60 4016 -51
rect 3964 -94 3973 -60
rect 3973 -94 4007 -60
rect 4007 -94 4016 -60
rect 3964 -103 4016 -94
rect 13 -160 65 -151
rect 13 -194 22 -160
rect 22 -194 56 -160
rect 56 -194 65 -160
rect 13 -203 65 -194
rect 891 -160 943 -151
rect 891 -194 900 -160
rect 900 -194 934 -160
rect 934 -194 943 -160
rect 891 -203 943 -194
rect 2647 -160 2699 -151
rect 2647 -194 2656 -160
rect 2656 -194 2690 -160
rect 2690 -194 2699 -160
rect 2647 -203 2699 -194
rect 4403 -160 4455 -151
rect 4403 -194 4412 -160
rect 4412 -194 4446 -160
rect 4446 -194 4455 -160
rect 4403 -203 4455 -194
rect 5281 -160 5333 -151
rect 5281 -194 5290 -160
rect 5290 -194 5324 -160
rect 5324 -194 5333 -160
rect 5281 -203 5333 -194
rect -147 -294 -138 -251
rect -138 -294 -104 -251
rect -104 -294 -95 -251
rect -147 -303 -95 -294
rect 5602 1015 5654 1067
rect 5722 915 5774 967
rect 5842 815 5894 867
rect 5842 451 5894 503
rect 5722 351 5774 403
rect 5602 251 5654 303
rect 5962 -103 6014 -51
rect 6082 -203 6134 -151
rect 5441 -294 5450 -251
rect 5450 -294 5484 -251
rect 5484 -294 5493 -251
rect 5441 -303 5493 -294
<< metal2 >>
rect 0 1521 6140 1527
rect 0 1469 13 1521
rect 65 1469 891 1521
rect 943 1469 2647 1521
rect 2699 1469 4403 1521
rect 4455 1469 5281 1521
rect 5333 1469 6082 1521
rect 6134 1469 6140 1521
rect 0 1463 6140 1469
rect 0 1421 6140 1427
rect 0 1369 1330 1421
rect 1382 1369 2208 1421
rect 2260 1369 5962 1421
rect 6014 1369 6140 1421
rect 0 1363 6140 1369
rect 0 1067 6140 1073
rect 0 1015 3086 1067
rect 3138 1015 3964 1067
rect 4016 1015 5602 1067
rect 5654 1015 6140 1067
rect 0 1009 6140 1015
rect 0 967 6140 973
rect 0 915 3525 967
rect 3577 915 5722 967
rect 5774 915 6140 967
rect 0 909 6140 915
rect 0 867 6140 873
rect 0 815 1769 867
rect 1821 815 5842 867
rect 5894 815 6140 867
rect 0 809 6140 815
rect 0 503 6140 509
rect 0 451 3525 503
rect 3577 451 5842 503
rect 5894 451 6140 503
rect 0 445 6140 451
rect 0 403 6140 409
rect 0 351 1769 403
rect 1821 351 5722 403
rect 5774 351 6140 403
rect 0 345 6140 351
rect 0 303 6140 309
rect 0 251 1330 303
rect 1382 251 2208 303
rect 2260 251 5602 303
rect 5654 251 6140 303
rect 0 245 6140 251
rect 0 -51 6140 -45
rect 0 -103 3086 -51
rect 3138 -103 3964 -51
rect 4016 -103 5962 -51
rect 6014 -103 6140 -51
rect 0 -109 6140 -103
rect 0 -151 6140 -145
rect 0 -203 13 -151
rect 65 -203 891 -151
rect 943 -203 2647 -151
rect 2699 -203 4403 -151
rect 4455 -203 5281 -151
rect 5333 -203 6082 -151
rect 6134 -203 6140 -151
rect 0 -209 6140 -203
rect -162 -251 5508 -245
rect -162 -303 -147 -251
rect -95 -303 5441 -251
rect 5493 -303 5508 -251
rect -162 -309 5508 -303
<< labels >>
rlabel metal2 22 360 56 394 0 D1
port 1 nsew
rlabel metal2 22 460 56 494 0 D2
port 2 nsew
rlabel metal2 22 260 56 294 0 G1
port 3 nsew
rlabel metal2 22 -94 56 -60 0 G2
port 4 nsew
rlabel metal2 22 -194 56 -160 0 S
port 5 nsew
rlabel metal2 -142 -294 -108 -260 0 B
port 6 nsew
<< end >>
