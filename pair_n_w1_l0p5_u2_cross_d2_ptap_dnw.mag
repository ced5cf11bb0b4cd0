magic
tech sky130A
magscale 1 2
timestamp 1797932680
<< checkpaint >>
rect -2090 -2237 4224 3455
<< dnwell >>
rect -516 -663 2650 1881
<< nwell >>
rect -596 1675 2730 1961
rect -596 -457 -310 1675
rect 2444 -457 2730 1675
rect -596 -743 2730 -457
<< mvnmos >>
rect 78 1118 178 1318
rect 256 1118 356 1318
rect 434 1118 534 1318
rect 612 1118 712 1318
rect 790 1118 890 1318
rect 968 1118 1068 1318
rect 1146 1118 1246 1318
rect 1324 1118 1424 1318
rect 78 0 178 200
rect 256 0 356 200
rect 434 0 534 200
rect 612 0 712 200
rect 790 0 890 200
rect 968 0 1068 200
rect 1146 0 1246 200
rect 1324 0 1424 200
<< mvndiff >>
rect 0 1306 78 1318
rect 0 1130 22 1306
rect 56 1130 78 1306
rect 0 1118 78 1130
rect 178 1306 256 1318
rect 178 1130 200 1306
rect 234 1130 256 1306
rect 178 1118 256 1130
rect 356 1306 434 1318
rect 356 1130 378 1306
rect 412 1130 434 1306
rect 356 1118 434 1130
rect 534 1306 612 1318
rect 534 1130 556 1306
rect 590 1130 612 1306
rect 534 1118 612 1130
rect 712 1306 790 1318
rect 712 1130 734 1306
rect 768 1130 790 1306
rect 712 1118 790 1130
rect 890 1306 968 1318
rect 890 1130 912 1306
rect 946 1130 968 1306
rect 890 1118 968 1130
rect 1068 1306 1146 1318
rect 1068 1130 1090 1306
rect 1124 1130 1146 1306
rect 1068 1118 1146 1130
rect 1246 1306 1324 1318
rect 1246 1130 1268 1306
rect 1302 1130 1324 1306
rect 1246 1118 1324 1130
rect 1424 1306 1502 1318
rect 1424 1130 1446 1306
rect 1480 1130 1502 1306
rect 1424 1118 1502 1130
rect 0 188 78 200
rect 0 12 22 188
rect 56 12 78 188
rect 0 0 78 12
rect 178 188 256 200
rect 178 12 200 188
rect 234 12 256 188
rect 178 0 256 12
rect 356 188 434 200
rect 356 12 378 188
rect 412 12 434 188
rect 356 0 434 12
rect 534 188 612 200
rect 534 12 556 188
rect 590 12 612 188
rect 534 0 612 12
rect 712 188 790 200
rect 712 12 734 188
rect 768 12 790 188
rect 712 0 790 12
rect 890 188 968 200
rect 890 12 912 188
rect 946 12 968 188
rect 890 0 968 12
rect 1068 188 1146 200
rect 1068 12 1090 188
rect 1124 12 1146 188
rect 1068 0 1146 12
rect 1246 188 1324 200
rect 1246 12 1268 188
rect 1302 12 1324 188
rect 1246 0 1324 12
rect 1424 188 1502 200
rect 1424 12 1446 188
rect 1480 12 1502 188
rect 1424 0 1502 12
<< mvndiffc >>
rect 22 1130 56 1306
rect 200 1130 234 1306
rect 378 1130 412 1306
rect 556 1130 590 1306
rect 734 1130 768 1306
rect 912 1130 946 1306
rect 1090 1130 1124 1306
rect 1268 1130 1302 1306
rect 1446 1130 1480 1306
rect 22 12 56 188
rect 200 12 234 188
rect 378 12 412 188
rect 556 12 590 188
rect 734 12 768 188
rect 912 12 946 188
rect 1090 12 1124 188
rect 1268 12 1302 188
rect 1446 12 1480 188
<< mvpsubdiff >>
rect -830 2171 2964 2195
rect -830 -953 -806 2171
rect -772 2113 2906 2137
rect -772 -895 -748 2113
rect -162 1294 -80 1318
rect -162 -285 -138 1294
rect -104 -285 -80 1294
rect 1582 1294 1664 1318
rect -162 -309 -80 -285
rect 1582 -285 1606 1294
rect 1640 -285 1664 1294
rect 1582 -309 1664 -285
rect 2882 -895 2906 2113
rect -772 -919 2906 -895
rect 2940 -953 2964 2171
rect -830 -977 2964 -953
<< mvnsubdiff >>
rect -458 1799 2592 1823
rect -458 -581 -434 1799
rect -400 1741 2534 1765
rect -400 -523 -376 1741
rect 2510 -523 2534 1741
rect -400 -547 2534 -523
rect 2568 -581 2592 1799
rect -458 -605 2592 -581
<< mvpsubdiffcont >>
rect -806 2137 2940 2171
rect -806 -919 -772 2137
rect -138 -285 -104 1294
rect 1606 -285 1640 1294
rect 2906 -919 2940 2137
rect -806 -953 2940 -919
<< mvnsubdiffcont >>
rect -434 1765 2568 1799
rect -434 -547 -400 1765
rect 2534 -547 2568 1765
rect -434 -581 2568 -547
<< poly >>
rect 78 1412 178 1428
rect 78 1378 111 1412
rect 145 1378 178 1412
rect 78 1318 178 1378
rect 256 1412 356 1428
rect 256 1378 289 1412
rect 323 1378 356 1412
rect 256 1318 356 1378
rect 434 1412 534 1428
rect 434 1378 467 1412
rect 501 1378 534 1412
rect 434 1318 534 1378
rect 612 1412 712 1428
rect 612 1378 645 1412
rect 679 1378 712 1412
rect 612 1318 712 1378
rect 1146 1412 1246 1428
rect 1146 1378 1179 1412
rect 1213 1378 1246 1412
rect 790 1318 890 1344
rect 968 1318 1068 1344
rect 1146 1318 1246 1378
rect 1324 1412 1424 1428
rect 1324 1378 1357 1412
rect 1391 1378 1424 1412
rect 1324 1318 1424 1378
rect 78 1092 178 1118
rect 256 1092 356 1118
rect 434 1092 534 1118
rect 612 1092 712 1118
rect 790 1058 890 1118
rect 790 1024 823 1058
rect 857 1024 890 1058
rect 790 1008 890 1024
rect 968 1058 1068 1118
rect 1146 1092 1246 1118
rect 1324 1092 1424 1118
rect 968 1024 1001 1058
rect 1035 1024 1068 1058
rect 968 1008 1068 1024
rect 434 294 534 310
rect 434 260 467 294
rect 501 260 534 294
rect 78 200 178 226
rect 256 200 356 226
rect 434 200 534 260
rect 612 294 712 310
rect 612 260 645 294
rect 679 260 712 294
rect 612 200 712 260
rect 790 200 890 226
rect 968 200 1068 226
rect 1146 200 1246 226
rect 1324 200 1424 226
rect 78 -60 178 0
rect 78 -94 111 -60
rect 145 -94 178 -60
rect 78 -110 178 -94
rect 256 -60 356 0
rect 434 -26 534 0
rect 612 -26 712 0
rect 256 -94 289 -60
rect 323 -94 356 -60
rect 256 -110 356 -94
rect 790 -60 890 0
rect 790 -94 823 -60
rect 857 -94 890 -60
rect 790 -110 890 -94
rect 968 -60 1068 0
rect 968 -94 1001 -60
rect 1035 -94 1068 -60
rect 968 -110 1068 -94
rect 1146 -60 1246 0
rect 1146 -94 1179 -60
rect 1213 -94 1246 -60
rect 1146 -110 1246 -94
rect 1324 -60 1424 0
rect 1324 -94 1357 -60
rect 1391 -94 1424 -60
rect 1324 -110 1424 -94
<< polycont >>
rect 111 1378 145 1412
rect 289 1378 323 1412
rect 467 1378 501 1412
rect 645 1378 679 1412
rect 1179 1378 1213 1412
rect 1357 1378 1391 1412
rect 823 1024 857 1058
rect 1001 1024 1035 1058
rect 467 260 501 294
rect 645 260 679 294
rect 111 -94 145 -60
rect 289 -94 323 -60
rect 823 -94 857 -60
rect 1001 -94 1035 -60
rect 1179 -94 1213 -60
rect 1357 -94 1391 -60
<< locali >>
rect -822 2171 2956 2187
rect -822 -953 -806 2171
rect -772 2121 2906 2137
rect -772 -903 -756 2121
rect -450 1799 2584 1815
rect -450 -581 -434 1799
rect -400 1749 2534 1765
rect -400 -531 -384 1749
rect 22 1412 56 1478
rect 200 1412 234 1478
rect 378 1412 412 1478
rect 22 1378 111 1412
rect 145 1378 289 1412
rect 323 1378 412 1412
rect 451 1378 467 1412
rect 501 1378 517 1412
rect 629 1378 645 1412
rect 679 1378 695 1412
rect -138 1294 -104 1310
rect 22 1306 56 1378
rect 22 1114 56 1130
rect 200 1306 234 1378
rect 200 1114 234 1130
rect 378 1306 412 1378
rect 378 1114 412 1130
rect 556 1306 590 1322
rect 556 858 590 1130
rect 734 1306 768 1478
rect 1090 1412 1124 1478
rect 1268 1412 1302 1478
rect 1446 1412 1480 1478
rect 1090 1378 1179 1412
rect 1213 1378 1357 1412
rect 1391 1378 1480 1412
rect 734 1114 768 1130
rect 912 1306 946 1322
rect 807 1024 823 1058
rect 857 1024 873 1058
rect 912 958 946 1130
rect 1090 1306 1124 1378
rect 1090 1114 1124 1130
rect 1268 1306 1302 1378
rect 1268 1114 1302 1130
rect 1446 1306 1480 1378
rect 1446 1114 1480 1130
rect 1606 1294 1640 1310
rect 985 1024 1001 1058
rect 1035 1024 1051 1058
rect 451 260 467 294
rect 501 260 517 294
rect 22 188 56 204
rect 22 -60 56 12
rect 200 188 234 204
rect 200 -60 234 12
rect 378 188 412 204
rect 378 -60 412 12
rect 556 188 590 360
rect 629 260 645 294
rect 679 260 695 294
rect 556 -4 590 12
rect 734 188 768 204
rect 22 -94 111 -60
rect 145 -94 289 -60
rect 323 -94 412 -60
rect 22 -160 56 -94
rect 200 -160 234 -94
rect 378 -160 412 -94
rect 734 -160 768 12
rect 912 188 946 460
rect 912 -4 946 12
rect 1090 188 1124 204
rect 1090 -60 1124 12
rect 1268 188 1302 204
rect 1268 -60 1302 12
rect 1446 188 1480 204
rect 1446 -60 1480 12
rect 807 -94 823 -60
rect 857 -94 873 -60
rect 985 -94 1001 -60
rect 1035 -94 1051 -60
rect 1090 -94 1179 -60
rect 1213 -94 1357 -60
rect 1391 -94 1480 -60
rect 1090 -160 1124 -94
rect 1268 -160 1302 -94
rect 1446 -160 1480 -94
rect -138 -301 -104 -294
rect 1606 -301 1640 -294
rect 2518 -531 2534 1749
rect -400 -547 2534 -531
rect 2568 -581 2584 1799
rect -450 -597 2584 -581
rect 2890 -903 2906 2121
rect -772 -919 2906 -903
rect 2940 -953 2956 2171
rect -822 -969 2956 -953
<< viali >>
rect -806 2137 2940 2171
rect -806 -919 -772 2137
rect -434 1765 2568 1799
rect -434 -547 -400 1765
rect 22 1478 56 1512
rect 200 1478 234 1512
rect 378 1478 412 1512
rect 734 1478 768 1512
rect 467 1378 501 1412
rect 645 1378 679 1412
rect -138 -285 -104 1294
rect 1090 1478 1124 1512
rect 1268 1478 1302 1512
rect 1446 1478 1480 1512
rect 823 1024 857 1058
rect 1001 1024 1035 1058
rect 912 924 946 958
rect 556 824 590 858
rect 912 460 946 494
rect 556 360 590 394
rect 467 260 501 294
rect 645 260 679 294
rect 22 -194 56 -160
rect 200 -194 234 -160
rect 378 -194 412 -160
rect 823 -94 857 -60
rect 1001 -94 1035 -60
rect 734 -194 768 -160
rect 1090 -194 1124 -160
rect 1268 -194 1302 -160
rect 1446 -194 1480 -160
rect -138 -294 -104 -285
rect 1606 -285 1640 1294
rect 1606 -294 1640 -285
rect 2534 -547 2568 1765
rect -434 -581 2568 -547
rect 2906 -919 2940 2137
rect -806 -953 2940 -919
<< metal1 >>
rect -818 2171 2952 2183
rect -818 -953 -806 2171
rect -772 2125 2906 2137
rect -772 -907 -760 2125
rect -446 1799 2580 1811
rect -446 -581 -434 1799
rect -400 1753 2534 1765
rect -400 -535 -388 1753
rect 10 1521 68 1527
rect 10 1469 13 1521
rect 65 1469 68 1521
rect 10 1463 68 1469
rect 188 1521 246 1527
rect 188 1469 191 1521
rect 243 1469 246 1521
rect 188 1463 246 1469
rect 366 1521 424 1527
rect 366 1469 369 1521
rect 421 1469 424 1521
rect 366 1463 424 1469
rect 722 1521 780 1527
rect 722 1469 725 1521
rect 777 1469 780 1521
rect 722 1463 780 1469
rect 1078 1521 1136 1527
rect 1078 1469 1081 1521
rect 1133 1469 1136 1521
rect 1078 1463 1136 1469
rect 1256 1521 1314 1527
rect 1256 1469 1259 1521
rect 1311 1469 1314 1521
rect 1256 1463 1314 1469
rect 1434 1521 1492 1527
rect 1434 1469 1437 1521
rect 1489 1469 1492 1521
rect 1434 1463 1492 1469
rect 2232 1521 2296 1527
rect 2232 1469 2238 1521
rect 2290 1469 2296 1521
rect 455 1421 513 1427
rect 455 1369 458 1421
rect 510 1369 513 1421
rect 455 1363 513 1369
rect 633 1421 691 1427
rect 633 1369 636 1421
rect 688 1369 691 1421
rect 633 1363 691 1369
rect 2112 1421 2176 1427
rect 2112 1369 2118 1421
rect 2170 1369 2176 1421
rect -150 1294 -92 1306
rect -150 -251 -138 1294
rect -104 -251 -92 1294
rect 1594 1294 1652 1306
rect 811 1067 869 1073
rect 811 1015 814 1067
rect 866 1015 869 1067
rect 811 1009 869 1015
rect 989 1067 1047 1073
rect 989 1015 992 1067
rect 1044 1015 1047 1067
rect 989 1009 1047 1015
rect 900 967 958 973
rect 900 915 903 967
rect 955 915 958 967
rect 900 909 958 915
rect 544 867 602 873
rect 544 815 547 867
rect 599 815 602 867
rect 544 809 602 815
rect 900 503 958 509
rect 900 451 903 503
rect 955 451 958 503
rect 900 445 958 451
rect 544 403 602 409
rect 544 351 547 403
rect 599 351 602 403
rect 544 345 602 351
rect 455 303 513 309
rect 455 251 458 303
rect 510 251 513 303
rect 455 245 513 251
rect 633 303 691 309
rect 633 251 636 303
rect 688 251 691 303
rect 633 245 691 251
rect 811 -51 869 -45
rect 811 -103 814 -51
rect 866 -103 869 -51
rect 811 -109 869 -103
rect 989 -51 1047 -45
rect 989 -103 992 -51
rect 1044 -103 1047 -51
rect 989 -109 1047 -103
rect 10 -151 68 -145
rect 10 -203 13 -151
rect 65 -203 68 -151
rect 10 -209 68 -203
rect 188 -151 246 -145
rect 188 -203 191 -151
rect 243 -203 246 -151
rect 188 -209 246 -203
rect 366 -151 424 -145
rect 366 -203 369 -151
rect 421 -203 424 -151
rect 366 -209 424 -203
rect 722 -151 780 -145
rect 722 -203 725 -151
rect 777 -203 780 -151
rect 722 -209 780 -203
rect 1078 -151 1136 -145
rect 1078 -203 1081 -151
rect 1133 -203 1136 -151
rect 1078 -209 1136 -203
rect 1256 -151 1314 -145
rect 1256 -203 1259 -151
rect 1311 -203 1314 -151
rect 1256 -209 1314 -203
rect 1434 -151 1492 -145
rect 1434 -203 1437 -151
rect 1489 -203 1492 -151
rect 1434 -209 1492 -203
rect -150 -303 -147 -251
rect -95 -303 -92 -251
rect -150 -309 -92 -303
rect 1594 -251 1606 1294
rect 1640 -251 1652 1294
rect 1752 1067 1816 1073
rect 1752 1015 1758 1067
rect 1810 1015 1816 1067
rect 1752 303 1816 1015
rect 1872 967 1936 973
rect 1872 915 1878 967
rect 1930 915 1936 967
rect 1872 403 1936 915
rect 1992 867 2056 873
rect 1992 815 1998 867
rect 2050 815 2056 867
rect 1992 503 2056 815
rect 1992 451 1998 503
rect 2050 451 2056 503
rect 1992 445 2056 451
rect 1872 351 1878 403
rect 1930 351 1936 403
rect 1872 345 1936 351
rect 1752 251 1758 303
rect 1810 251 1816 303
rect 1752 245 1816 251
rect 2112 -51 2176 1369
rect 2112 -103 2118 -51
rect 2170 -103 2176 -51
rect 2112 -109 2176 -103
rect 2232 -151 2296 1469
rect 2232 -203 2238 -151
rect 2290 -203 2296 -151
rect 2232 -209 2296 -203
rect 1594 -303 1597 -251
rect 1649 -303 1652 -251
rect 1594 -309 1652 -303
rect 2522 -535 2534 1753
rect -400 -547 2534 -535
rect 2568 -581 2580 1799
rect -446 -593 2580 -581
rect 2894 -907 2906 2125
rect -772 -919 2906 -907
rect 2940 -953 2952 2171
rect -818 -965 2952 -953
<< via1 >>
rect 13 1512 65 1521
rect 13 1478 22 1512
rect 22 1478 56 1512
rect 56 1478 65 1512
rect 13 1469 65 1478
rect 191 1512 243 1521
rect 191 1478 200 1512
rect 200 1478 234 1512
rect 234 1478 243 1512
rect 191 1469 243 1478
rect 369 1512 421 1521
rect 369 1478 378 1512
rect 378 1478 412 1512
rect 412 1478 421 1512
rect 369 1469 421 1478
rect 725 1512 777 1521
rect 725 1478 734 1512
rect 734 1478 768 1512
rect 768 1478 777 1512
rect 725 1469 777 1478
rect 1081 1512 1133 1521
rect 1081 1478 1090 1512
rect 1090 1478 1124 1512
rect 1124 1478 1133 1512
rect 1081 1469 1133 1478
rect 1259 1512 1311 1521
rect 1259 1478 1268 1512
rect 1268 1478 1302 1512
rect 1302 1478 1311 1512
rect 1259 1469 1311 1478
rect 1437 1512 1489 1521
rect 1437 1478 1446 1512
rect 1446 1478 1480 1512
rect 1480 1478 1489 1512
rect 1437 1469 1489 1478
rect 2238 1469 2290 1521
rect 458 1412 510 1421
rect 458 1378 467 1412
rect 467 1378 501 1412
rect 501 1378 510 1412
rect 458 1369 510 1378
rect 636 1412 688 1421
rect 636 1378 645 1412
rect 645 1378 679 1412
rect 679 1378 688 1412
rect 636 1369 688 1378
rect 2118 1369 2170 1421
rect 814 1058 866 1067
rect 814 1024 823 1058
rect 823 1024 857 1058
rect 857 1024 866 1058
rect 814 1015 866 1024
rect 992 1058 1044 1067
rect 992 1024 1001 1058
rect 1001 1024 1035 1058
rect 1035 1024 1044 1058
rect 992 1015 1044 1024
rect 903 958 955 967
rect 903 924 912 958
rect 912 924 946 958
rect 946 924 955 958
rect 903 915 955 924
rect 547 858 599 867
rect 547 824 556 858
rect 556 824 590 858
rect 590 824 599 858
rect 547 815 599 824
rect 903 494 955 503
rect 903 460 912 494
rect 912 460 946 494
rect 946 460 955 494
rect 903 451 955 460
rect 547 394 599 403
rect 547 360 556 394
rect 556 360 590 394
rect 590 360 599 394
rect 547 351 599 360
rect 458 294 510 303
rect 458 260 467 294
rect 467 260 501 294
rect 501 260 510 294
rect 458 251 510 260
rect 636 294 688 303
rect 636 260 645 294
rect 645 260 679 294
rect 679 260 688 294
rect 636 251 688 260
rect 814 -60 866 -51
rect 814 -94 823 -60
rect 823 -94 857 -60
rect 857 -94 866 -60
rect 814 -103 866 -94
rect 992 -60 1044 -51
rect 992 -94 1001 -60
rect 1001 -94 1035 -60
rect 1035 -94 1044 -60
rect 992 -103 1044 -94
rect 13 -160 65 -151
rect 13 -194 22 -160
rect 22 -194 56 -160
rect 56 -194 65 -160
rect 13 -203 65 -194
rect 191 -160 243 -151
rect 191 -194 200 -160
rect 200 -194 234 -160
rect 234 -194 243 -160
rect 191 -203 243 -194
rect 369 -160 421 -151
rect 369 -194 378 -160
rect 378 -194 412 -160
rect 412 -194 421 -160
rect 369 -203 421 -194
rect 725 -160 777 -151
rect 725 -194 734 -160
rect 734 -194 768 -160
rect 768 -194 777 -160
rect 725 -203 777 -194
rect 1081 -160 1133 -151
rect 1081 -194 1090 -160
rect 1090 -194 1124 -160
rect 1124 -194 1133 -160
rect 1081 -203 1133 -194
rect 1259 -160 1311 -151
rect 1259 -194 1268 -160
rect 1268 -194 1302 -160
rect 1302 -194 1311 -160
rect 1259 -203 1311 -194
rect 1437 -160 1489 -151
rect 1437 -194 1446 -160
rect 1446 -194 1480 -160
rect 1480 -194 1489 -160
rect 1437 -203 1489 -194
rect -147 -294 -138 -251
rect -138 -294 -104 -251
rect -104 -294 -95 -251
rect -147 -303 -95 -294
rect 1758 1015 1810 1067
rect 1878 915 1930 967
rect 1998 815 2050 867
rect 1998 451 2050 503
rect 1878 351 1930 403
rect 1758 251 1810 303
rect 2118 -103 2170 -51
rect 2238 -203 2290 -151
rect 1597 -294 1606 -251
rect 1606 -294 1640 -251
rect 1640 -294 1649 -251
rect 1597 -303 1649 -294
<< metal2 >>
rect 0 1521 2296 1527
rect 0 1469 13 1521
rect 65 1469 191 1521
rect 243 1469 369 1521
rect 421 1469 725 1521
rect 777 1469 1081 1521
rect 1133 1469 1259 1521
rect 1311 1469 1437 1521
rect 1489 1469 2238 1521
rect 2290 1469 2296 1521
rect 0 1463 2296 1469
rect 0 1421 2296 1427
rect 0 1369 458 1421
rect 510 1369 636 1421
rect 688 1369 2118 1421
rect 2170 1369 2296 1421
rect 0 1363 2296 1369
rect 0 1067 2296 1073
rect 0 1015 814 1067
rect 866 1015 992 1067
rect 1044 1015 1758 1067
rect 1810 1015 2296 1067
rect 0 1009 2296 1015
rect 0 967 2296 973
rect 0 915 903 967
rect 955 915 1878 967
rect 1930 915 2296 967
rect 0 909 2296 915
rect 0 867 2296 873
rect 0 815 547 867
rect 599 815 1998 867
rect 2050 815 2296 867
rect 0 809 2296 815
rect 0 503 2296 509
rect 0 451 903 503
rect 955 451 1998 503
rect 2050 451 2296 503
rect 0 445 2296 451
rect 0 403 2296 409
rect 0 351 547 403
rect 599 351 1878 403
rect 1930 351 2296 403
rect 0 345 2296 351
rect 0 303 2296 309
rect 0 251 458 303
rect 510 251 636 303
rect 688 251 1758 303
rect 1810 251 2296 303
rect 0 245 2296 251
rect 0 -51 2296 -45
rect 0 -103 814 -51
rect 866 -103 992 -51
rect 1044 -103 2118 -51
rect 2170 -103 2296 -51
rect 0 -109 2296 -103
rect 0 -151 2296 -145
rect 0 -203 13 -151
rect 65 -203 191 -151
rect 243 -203 369 -151
rect 421 -203 725 -151
rect 777 -203 1081 -151
rect 1133 -203 1259 -151
rect 1311 -203 1437 -151
rect 1489 -203 2238 -151
rect 2290 -203 2296 -151
rect 0 -209 2296 -203
rect -162 -251 1664 -245
rect -162 -303 -147 -251
rect -95 -303 1597 -251
rect 1649 -303 1664 -251
rect -162 -309 1664 -303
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
rlabel metal1 1050 -581 1084 -547 0 DVDD
port 7 nsew
rlabel metal1 1050 -953 1084 -919 0 AVSS
port 8 nsew
<< end >>
