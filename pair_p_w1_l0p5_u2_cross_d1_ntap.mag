magic
tech sky130A
magscale 1 2
timestamp 1797932680
<< checkpaint >>
rect -1554 -1763 3332 3081
<< nwell >>
rect -294 -503 2072 1821
<< mvpmos >>
rect 78 1118 178 1318
rect 256 1118 356 1318
rect 434 1118 534 1318
rect 612 1118 712 1318
rect 790 1118 890 1318
rect 968 1118 1068 1318
rect 78 0 178 200
rect 256 0 356 200
rect 434 0 534 200
rect 612 0 712 200
rect 790 0 890 200
rect 968 0 1068 200
<< mvpdiff >>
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
<< mvpdiffc >>
rect 22 1130 56 1306
rect 200 1130 234 1306
rect 378 1130 412 1306
rect 556 1130 590 1306
rect 734 1130 768 1306
rect 912 1130 946 1306
rect 1090 1130 1124 1306
rect 22 12 56 188
rect 200 12 234 188
rect 378 12 412 188
rect 556 12 590 188
rect 734 12 768 188
rect 912 12 946 188
rect 1090 12 1124 188
<< mvnsubdiff >>
rect -228 1731 2006 1755
rect -228 -413 -204 1731
rect -170 1673 1948 1697
rect -170 -355 -146 1673
rect 1924 -355 1948 1673
rect -170 -379 1948 -355
rect 1982 -413 2006 1731
rect -228 -437 2006 -413
<< mvnsubdiffcont >>
rect -204 1697 1982 1731
rect -204 -379 -170 1697
rect 1948 -379 1982 1697
rect -204 -413 1982 -379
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
rect 968 1412 1068 1428
rect 968 1378 1001 1412
rect 1035 1378 1068 1412
rect 612 1318 712 1344
rect 790 1318 890 1344
rect 968 1318 1068 1378
rect 78 1092 178 1118
rect 256 1092 356 1118
rect 434 1092 534 1118
rect 612 1058 712 1118
rect 612 1024 645 1058
rect 679 1024 712 1058
rect 612 1008 712 1024
rect 790 1058 890 1118
rect 968 1092 1068 1118
rect 790 1024 823 1058
rect 857 1024 890 1058
rect 790 1008 890 1024
rect 256 294 356 310
rect 256 260 289 294
rect 323 260 356 294
rect 78 200 178 226
rect 256 200 356 260
rect 434 294 534 310
rect 434 260 467 294
rect 501 260 534 294
rect 434 200 534 260
rect 612 200 712 226
rect 790 200 890 226
rect 968 200 1068 226
rect 78 -60 178 0
rect 256 -26 356 0
rect 434 -26 534 0
rect 78 -94 111 -60
rect 145 -94 178 -60
rect 78 -110 178 -94
rect 612 -60 712 0
rect 612 -94 645 -60
rect 679 -94 712 -60
rect 612 -110 712 -94
rect 790 -60 890 0
rect 790 -94 823 -60
rect 857 -94 890 -60
rect 790 -110 890 -94
rect 968 -60 1068 0
rect 968 -94 1001 -60
rect 1035 -94 1068 -60
rect 968 -110 1068 -94
<< polycont >>
rect 111 1378 145 1412
rect 289 1378 323 1412
rect 467 1378 501 1412
rect 1001 1378 1035 1412
rect 645 1024 679 1058
rect 823 1024 857 1058
rect 289 260 323 294
rect 467 260 501 294
rect 111 -94 145 -60
rect 645 -94 679 -60
rect 823 -94 857 -60
rect 1001 -94 1035 -60
<< locali >>
rect -220 1731 1998 1747
rect -220 -413 -204 1731
rect -170 1681 1948 1697
rect -170 -363 -154 1681
rect 22 1412 56 1478
rect 200 1412 234 1478
rect 22 1378 111 1412
rect 145 1378 234 1412
rect 273 1378 289 1412
rect 323 1378 339 1412
rect 451 1378 467 1412
rect 501 1378 517 1412
rect 22 1306 56 1378
rect 22 1114 56 1130
rect 200 1306 234 1378
rect 200 1114 234 1130
rect 378 1306 412 1322
rect 378 858 412 1130
rect 556 1306 590 1478
rect 912 1412 946 1478
rect 1090 1412 1124 1478
rect 912 1378 1001 1412
rect 1035 1378 1124 1412
rect 556 1114 590 1130
rect 734 1306 768 1322
rect 629 1024 645 1058
rect 679 1024 695 1058
rect 734 958 768 1130
rect 912 1306 946 1378
rect 912 1114 946 1130
rect 1090 1306 1124 1378
rect 1090 1114 1124 1130
rect 807 1024 823 1058
rect 857 1024 873 1058
rect 273 260 289 294
rect 323 260 339 294
rect 22 188 56 204
rect 22 -60 56 12
rect 200 188 234 204
rect 200 -60 234 12
rect 378 188 412 360
rect 451 260 467 294
rect 501 260 517 294
rect 378 -4 412 12
rect 556 188 590 204
rect 22 -94 111 -60
rect 145 -94 234 -60
rect 22 -160 56 -94
rect 200 -160 234 -94
rect 556 -160 590 12
rect 734 188 768 460
rect 734 -4 768 12
rect 912 188 946 204
rect 912 -60 946 12
rect 1090 188 1124 204
rect 1090 -60 1124 12
rect 629 -94 645 -60
rect 679 -94 695 -60
rect 807 -94 823 -60
rect 857 -94 873 -60
rect 912 -94 1001 -60
rect 1035 -94 1124 -60
rect 912 -160 946 -94
rect 1090 -160 1124 -94
rect 1932 -363 1948 1681
rect -170 -379 1948 -363
rect 1982 -413 1998 1731
rect -220 -429 1998 -413
<< viali >>
rect -204 1697 1982 1731
rect -204 -379 -170 1697
rect 22 1478 56 1512
rect 200 1478 234 1512
rect 556 1478 590 1512
rect 289 1378 323 1412
rect 467 1378 501 1412
rect 912 1478 946 1512
rect 1090 1478 1124 1512
rect 645 1024 679 1058
rect 823 1024 857 1058
rect 734 924 768 958
rect 378 824 412 858
rect 734 460 768 494
rect 378 360 412 394
rect 289 260 323 294
rect 467 260 501 294
rect 22 -194 56 -160
rect 200 -194 234 -160
rect 645 -94 679 -60
rect 823 -94 857 -60
rect 556 -194 590 -160
rect 912 -194 946 -160
rect 1090 -194 1124 -160
rect 1948 -379 1982 1697
rect -204 -413 1982 -379
<< metal1 >>
rect -216 1731 1994 1743
rect -216 -413 -204 1731
rect -170 1685 1948 1697
rect -170 -367 -158 1685
rect 10 1521 68 1527
rect 10 1469 13 1521
rect 65 1469 68 1521
rect 10 1463 68 1469
rect 188 1521 246 1527
rect 188 1469 191 1521
rect 243 1469 246 1521
rect 188 1463 246 1469
rect 544 1521 602 1527
rect 544 1469 547 1521
rect 599 1469 602 1521
rect 544 1463 602 1469
rect 900 1521 958 1527
rect 900 1469 903 1521
rect 955 1469 958 1521
rect 900 1463 958 1469
rect 1078 1521 1136 1527
rect 1078 1469 1081 1521
rect 1133 1469 1136 1521
rect 1078 1463 1136 1469
rect 1714 1521 1778 1527
rect 1714 1469 1720 1521
rect 1772 1469 1778 1521
rect 277 1421 335 1427
rect 277 1369 280 1421
rect 332 1369 335 1421
rect 277 1363 335 1369
rect 455 1421 513 1427
rect 455 1369 458 1421
rect 510 1369 513 1421
rect 455 1363 513 1369
rect 1594 1421 1658 1427
rect 1594 1369 1600 1421
rect 1652 1369 1658 1421
rect 633 1067 691 1073
rect 633 1015 636 1067
rect 688 1015 691 1067
rect 633 1009 691 1015
rect 811 1067 869 1073
rect 811 1015 814 1067
rect 866 1015 869 1067
rect 811 1009 869 1015
rect 1234 1067 1298 1073
rect 1234 1015 1240 1067
rect 1292 1015 1298 1067
rect 722 967 780 973
rect 722 915 725 967
rect 777 915 780 967
rect 722 909 780 915
rect 366 867 424 873
rect 366 815 369 867
rect 421 815 424 867
rect 366 809 424 815
rect 722 503 780 509
rect 722 451 725 503
rect 777 451 780 503
rect 722 445 780 451
rect 366 403 424 409
rect 366 351 369 403
rect 421 351 424 403
rect 366 345 424 351
rect 277 303 335 309
rect 277 251 280 303
rect 332 251 335 303
rect 277 245 335 251
rect 455 303 513 309
rect 455 251 458 303
rect 510 251 513 303
rect 455 245 513 251
rect 1234 303 1298 1015
rect 1354 967 1418 973
rect 1354 915 1360 967
rect 1412 915 1418 967
rect 1354 403 1418 915
rect 1474 867 1538 873
rect 1474 815 1480 867
rect 1532 815 1538 867
rect 1474 503 1538 815
rect 1474 451 1480 503
rect 1532 451 1538 503
rect 1474 445 1538 451
rect 1354 351 1360 403
rect 1412 351 1418 403
rect 1354 345 1418 351
rect 1234 251 1240 303
rect 1292 251 1298 303
rect 1234 245 1298 251
rect 633 -51 691 -45
rect 633 -103 636 -51
rect 688 -103 691 -51
rect 633 -109 691 -103
rect 811 -51 869 -45
rect 811 -103 814 -51
rect 866 -103 869 -51
rect 811 -109 869 -103
rect 1594 -51 1658 1369
rect 1594 -103 1600 -51
rect 1652 -103 1658 -51
rect 1594 -109 1658 -103
rect 10 -151 68 -145
rect 10 -203 13 -151
rect 65 -203 68 -151
rect 10 -209 68 -203
rect 188 -151 246 -145
rect 188 -203 191 -151
rect 243 -203 246 -151
rect 188 -209 246 -203
rect 544 -151 602 -145
rect 544 -203 547 -151
rect 599 -203 602 -151
rect 544 -209 602 -203
rect 900 -151 958 -145
rect 900 -203 903 -151
rect 955 -203 958 -151
rect 900 -209 958 -203
rect 1078 -151 1136 -145
rect 1078 -203 1081 -151
rect 1133 -203 1136 -151
rect 1078 -209 1136 -203
rect 1714 -151 1778 1469
rect 1714 -203 1720 -151
rect 1772 -203 1778 -151
rect 1714 -209 1778 -203
rect 1936 -367 1948 1685
rect -170 -379 1948 -367
rect 1982 -413 1994 1731
rect -216 -425 1994 -413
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
rect 547 1512 599 1521
rect 547 1478 556 1512
rect 556 1478 590 1512
rect 590 1478 599 1512
rect 547 1469 599 1478
rect 903 1512 955 1521
rect 903 1478 912 1512
rect 912 1478 946 1512
rect 946 1478 955 1512
rect 903 1469 955 1478
rect 1081 1512 1133 1521
rect 1081 1478 1090 1512
rect 1090 1478 1124 1512
rect 1124 1478 1133 1512
rect 1081 1469 1133 1478
rect 1720 1469 1772 1521
rect 280 1412 332 1421
rect 280 1378 289 1412
rect 289 1378 323 1412
rect 323 1378 332 1412
rect 280 1369 332 1378
rect 458 1412 510 1421
rect 458 1378 467 1412
rect 467 1378 501 1412
rect 501 1378 510 1412
rect 458 1369 510 1378
rect 1600 1369 1652 1421
rect 636 1058 688 1067
rect 636 1024 645 1058
rect 645 1024 679 1058
rect 679 1024 688 1058
rect 636 1015 688 1024
rect 814 1058 866 1067
rect 814 1024 823 1058
rect 823 1024 857 1058
rect 857 1024 866 1058
rect 814 1015 866 1024
rect 1240 1015 1292 1067
rect 725 958 777 967
rect 725 924 734 958
rect 734 924 768 958
rect 768 924 777 958
rect 725 915 777 924
rect 369 858 421 867
rect 369 824 378 858
rect 378 824 412 858
rect 412 824 421 858
rect 369 815 421 824
rect 725 494 777 503
rect 725 460 734 494
rect 734 460 768 494
rect 768 460 777 494
rect 725 451 777 460
rect 369 394 421 403
rect 369 360 378 394
rect 378 360 412 394
rect 412 360 421 394
rect 369 351 421 360
rect 280 294 332 303
rect 280 260 289 294
rect 289 260 323 294
rect 323 260 332 294
rect 280 251 332 260
rect 458 294 510 303
rect 458 260 467 294
rect 467 260 501 294
rect 501 260 510 294
rect 458 251 510 260
rect 1360 915 1412 967
rect 1480 815 1532 867
rect 1480 451 1532 503
rect 1360 351 1412 403
rect 1240 251 1292 303
rect 636 -60 688 -51
rect 636 -94 645 -60
rect 645 -94 679 -60
rect 679 -94 688 -60
rect 636 -103 688 -94
rect 814 -60 866 -51
rect 814 -94 823 -60
rect 823 -94 857 -60
rect 857 -94 866 -60
rect 814 -103 866 -94
rect 1600 -103 1652 -51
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
rect 547 -160 599 -151
rect 547 -194 556 -160
rect 556 -194 590 -160
rect 590 -194 599 -160
rect 547 -203 599 -194
rect 903 -160 955 -151
rect 903 -194 912 -160
rect 912 -194 946 -160
rect 946 -194 955 -160
rect 903 -203 955 -194
rect 1081 -160 1133 -151
rect 1081 -194 1090 -160
rect 1090 -194 1124 -160
rect 1124 -194 1133 -160
rect 1081 -203 1133 -194
rect 1720 -203 1772 -151
<< metal2 >>
rect 0 1521 1778 1527
rect 0 1469 13 1521
rect 65 1469 191 1521
rect 243 1469 547 1521
rect 599 1469 903 1521
rect 955 1469 1081 1521
rect 1133 1469 1720 1521
rect 1772 1469 1778 1521
rect 0 1463 1778 1469
rect 0 1421 1778 1427
rect 0 1369 280 1421
rect 332 1369 458 1421
rect 510 1369 1600 1421
rect 1652 1369 1778 1421
rect 0 1363 1778 1369
rect 0 1067 1778 1073
rect 0 1015 636 1067
rect 688 1015 814 1067
rect 866 1015 1240 1067
rect 1292 1015 1778 1067
rect 0 1009 1778 1015
rect 0 967 1778 973
rect 0 915 725 967
rect 777 915 1360 967
rect 1412 915 1778 967
rect 0 909 1778 915
rect 0 867 1778 873
rect 0 815 369 867
rect 421 815 1480 867
rect 1532 815 1778 867
rect 0 809 1778 815
rect 0 503 1778 509
rect 0 451 725 503
rect 777 451 1480 503
rect 1532 451 1778 503
rect 0 445 1778 451
rect 0 403 1778 409
rect 0 351 369 403
rect 421 351 1360 403
rect 1412 351 1778 403
rect 0 345 1778 351
rect 0 303 1778 309
rect 0 251 280 303
rect 332 251 458 303
rect 510 251 1240 303
rect 1292 251 1778 303
rect 0 245 1778 251
rect 0 -51 1778 -45
rect 0 -103 636 -51
rect 688 -103 814 -51
rect 866 -103 1600 -51
rect 1652 -103 1778 -51
rect 0 -109 1778 -103
rect 0 -151 1778 -145
rect 0 -203 13 -151
rect 65 -203 191 -151
rect 243 -203 547 -151
rect 599 -203 903 -151
rect 955 -203 1081 -151
rect 1133 -203 1720 -151
rect 1772 -203 1778 -151
rect 0 -209 1778 -203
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
rlabel metal1 872 -413 906 -379 0 B
port 6 nsew
<< end >>
