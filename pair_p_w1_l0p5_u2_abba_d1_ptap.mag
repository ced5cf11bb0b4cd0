magic
tech sky130A
magscale 1 2
timestamp 1797932680
<< checkpaint >>
rect -1802 -1949 3660 2149
<< nwell >>
rect -308 -455 2166 655
<< mvpmos >>
rect 78 0 178 200
rect 256 0 356 200
rect 434 0 534 200
rect 612 0 712 200
rect 790 0 890 200
rect 968 0 1068 200
rect 1146 0 1246 200
rect 1324 0 1424 200
rect 1502 0 1602 200
rect 1680 0 1780 200
<< mvpdiff >>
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
rect 1602 188 1680 200
rect 1602 12 1624 188
rect 1658 12 1680 188
rect 1602 0 1680 12
rect 1780 188 1858 200
rect 1780 12 1802 188
rect 1836 12 1858 188
rect 1780 0 1858 12
<< mvpdiffc >>
rect 22 12 56 188
rect 200 12 234 188
rect 378 12 412 188
rect 556 12 590 188
rect 734 12 768 188
rect 912 12 946 188
rect 1090 12 1124 188
rect 1268 12 1302 188
rect 1446 12 1480 188
rect 1624 12 1658 188
rect 1802 12 1836 188
<< mvpsubdiff >>
rect -542 865 2400 889
rect -542 -665 -518 865
rect -484 807 2342 831
rect -484 -607 -460 807
rect 2318 -607 2342 807
rect -484 -631 2342 -607
rect 2376 -665 2400 865
rect -542 -689 2400 -665
<< mvnsubdiff >>
rect -162 176 -80 200
rect -162 -285 -138 176
rect -104 -285 -80 176
rect 1938 176 2020 200
rect -162 -309 -80 -285
rect 1938 -285 1962 176
rect 1996 -285 2020 176
rect 1938 -309 2020 -285
<< mvpsubdiffcont >>
rect -518 831 2376 865
rect -518 -631 -484 831
rect 2342 -631 2376 831
rect -518 -665 2376 -631
<< mvnsubdiffcont >>
rect -138 -285 -104 176
rect 1962 -285 1996 176
<< poly >>
rect 256 294 356 310
rect 256 260 289 294
rect 323 260 356 294
rect 78 200 178 226
rect 256 200 356 260
rect 434 294 534 310
rect 434 260 467 294
rect 501 260 534 294
rect 434 200 534 260
rect 1324 294 1424 310
rect 1324 260 1357 294
rect 1391 260 1424 294
rect 612 200 712 226
rect 790 200 890 226
rect 968 200 1068 226
rect 1146 200 1246 226
rect 1324 200 1424 260
rect 1502 294 1602 310
rect 1502 260 1535 294
rect 1569 260 1602 294
rect 1502 200 1602 260
rect 1680 200 1780 226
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
rect 1146 -60 1246 0
rect 1324 -26 1424 0
rect 1502 -26 1602 0
rect 1146 -94 1179 -60
rect 1213 -94 1246 -60
rect 1146 -110 1246 -94
rect 1680 -60 1780 0
rect 1680 -94 1713 -60
rect 1747 -94 1780 -60
rect 1680 -110 1780 -94
<< polycont >>
rect 289 260 323 294
rect 467 260 501 294
rect 1357 260 1391 294
rect 1535 260 1569 294
rect 111 -94 145 -60
rect 645 -94 679 -60
rect 823 -94 857 -60
rect 1001 -94 1035 -60
rect 1179 -94 1213 -60
rect 1713 -94 1747 -60
<< locali >>
rect -534 865 2392 881
rect -534 -665 -518 865
rect -484 815 2342 831
rect -484 -615 -468 815
rect 273 260 289 294
rect 323 260 339 294
rect -138 176 -104 192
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
rect 629 -94 645 -60
rect 679 -94 695 -60
rect 807 -94 823 -60
rect 857 -94 873 -60
rect 912 -160 946 12
rect 1090 188 1124 460
rect 1341 260 1357 294
rect 1391 260 1407 294
rect 1090 -4 1124 12
rect 1268 188 1302 204
rect 985 -94 1001 -60
rect 1035 -94 1051 -60
rect 1163 -94 1179 -60
rect 1213 -94 1229 -60
rect 1268 -160 1302 12
rect 1446 188 1480 360
rect 1519 260 1535 294
rect 1569 260 1585 294
rect 1446 -4 1480 12
rect 1624 188 1658 204
rect 1624 -60 1658 12
rect 1802 188 1836 204
rect 1802 -60 1836 12
rect 1624 -94 1713 -60
rect 1747 -94 1836 -60
rect 1624 -160 1658 -94
rect 1802 -160 1836 -94
rect 1962 176 1996 192
rect -138 -301 -104 -294
rect 1962 -301 1996 -294
rect 2326 -615 2342 815
rect -484 -631 2342 -615
rect 2376 -665 2392 865
rect -534 -681 2392 -665
<< viali >>
rect -518 831 2376 865
rect -518 -631 -484 831
rect 734 460 768 494
rect 378 360 412 394
rect 289 260 323 294
rect -138 -285 -104 176
rect 467 260 501 294
rect 22 -194 56 -160
rect 200 -194 234 -160
rect 1090 460 1124 494
rect 645 -94 679 -60
rect 823 -94 857 -60
rect 556 -194 590 -160
rect 1446 360 1480 394
rect 1357 260 1391 294
rect 1001 -94 1035 -60
rect 1179 -94 1213 -60
rect 912 -194 946 -160
rect 1535 260 1569 294
rect 1268 -194 1302 -160
rect 1624 -194 1658 -160
rect 1802 -194 1836 -160
rect -138 -294 -104 -285
rect 1962 -285 1996 176
rect 1962 -294 1996 -285
rect 2342 -631 2376 831
rect -518 -665 2376 -631
<< metal1 >>
rect -530 865 2388 877
rect -530 -665 -518 865
rect -484 819 2342 831
rect -484 -619 -472 819
rect 722 503 780 509
rect 722 451 725 503
rect 777 451 780 503
rect 722 445 780 451
rect 1078 503 1136 509
rect 1078 451 1081 503
rect 1133 451 1136 503
rect 1078 445 1136 451
rect 366 403 424 409
rect 366 351 369 403
rect 421 351 424 403
rect 366 345 424 351
rect 1434 403 1492 409
rect 1434 351 1437 403
rect 1489 351 1492 403
rect 1434 345 1492 351
rect 277 303 335 309
rect 277 251 280 303
rect 332 251 335 303
rect 277 245 335 251
rect 455 303 513 309
rect 455 251 458 303
rect 510 251 513 303
rect 455 245 513 251
rect 1345 303 1403 309
rect 1345 251 1348 303
rect 1400 251 1403 303
rect 1345 245 1403 251
rect 1523 303 1581 309
rect 1523 251 1526 303
rect 1578 251 1581 303
rect 1523 245 1581 251
rect -150 176 -92 188
rect -150 -251 -138 176
rect -104 -251 -92 176
rect 1950 176 2008 188
rect 633 -51 691 -45
rect 633 -103 636 -51
rect 688 -103 691 -51
rect 633 -109 691 -103
rect 811 -51 869 -45
rect 811 -103 814 -51
rect 866 -103 869 -51
rect 811 -109 869 -103
rect 989 -51 1047 -45
rect 989 -103 992 -51
rect 1044 -103 1047 -51
rect 989 -109 1047 -103
rect 1167 -51 1225 -45
rect 1167 -103 1170 -51
rect 1222 -103 1225 -51
rect 1167 -109 1225 -103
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
rect 1256 -151 1314 -145
rect 1256 -203 1259 -151
rect 1311 -203 1314 -151
rect 1256 -209 1314 -203
rect 1612 -151 1670 -145
rect 1612 -203 1615 -151
rect 1667 -203 1670 -151
rect 1612 -209 1670 -203
rect 1790 -151 1848 -145
rect 1790 -203 1793 -151
rect 1845 -203 1848 -151
rect 1790 -209 1848 -203
rect -150 -303 -147 -251
rect -95 -303 -92 -251
rect -150 -309 -92 -303
rect 1950 -251 1962 176
rect 1996 -251 2008 176
rect 1950 -303 1953 -251
rect 2005 -303 2008 -251
rect 1950 -309 2008 -303
rect 2330 -619 2342 819
rect -484 -631 2342 -619
rect 2376 -665 2388 865
rect -530 -677 2388 -665
<< via1 >>
rect 725 494 777 503
rect 725 460 734 494
rect 734 460 768 494
rect 768 460 777 494
rect 725 451 777 460
rect 1081 494 1133 503
rect 1081 460 1090 494
rect 1090 460 1124 494
rect 1124 460 1133 494
rect 1081 451 1133 460
rect 369 394 421 403
rect 369 360 378 394
rect 378 360 412 394
rect 412 360 421 394
rect 369 351 421 360
rect 1437 394 1489 403
rect 1437 360 1446 394
rect 1446 360 1480 394
rect 1480 360 1489 394
rect 1437 351 1489 360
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
rect 1348 294 1400 303
rect 1348 260 1357 294
rect 1357 260 1391 294
rect 1391 260 1400 294
rect 1348 251 1400 260
rect 1526 294 1578 303
rect 1526 260 1535 294
rect 1535 260 1569 294
rect 1569 260 1578 294
rect 1526 251 1578 260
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
rect 992 -60 1044 -51
rect 992 -94 1001 -60
rect 1001 -94 1035 -60
rect 1035 -94 1044 -60
rect 992 -103 1044 -94
rect 1170 -60 1222 -51
rect 1170 -94 1179 -60
rect 1179 -94 1213 -60
rect 1213 -94 1222 -60
rect 1170 -103 1222 -94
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
rect 1259 -160 1311 -151
rect 1259 -194 1268 -160
rect 1268 -194 1302 -160
rect 1302 -194 1311 -160
rect 1259 -203 1311 -194
rect 1615 -160 1667 -151
rect 1615 -194 1624 -160
rect 1624 -194 1658 -160
rect 1658 -194 1667 -160
rect 1615 -203 1667 -194
rect 1793 -160 1845 -151
rect 1793 -194 1802 -160
rect 1802 -194 1836 -160
rect 1836 -194 1845 -160
rect 1793 -203 1845 -194
rect -147 -294 -138 -251
rect -138 -294 -104 -251
rect -104 -294 -95 -251
rect -147 -303 -95 -294
rect 1953 -294 1962 -251
rect 1962 -294 1996 -251
rect 1996 -294 2005 -251
rect 1953 -303 2005 -294
<< metal2 >>
rect 0 503 1858 509
rect 0 451 725 503
rect 777 451 1081 503
rect 1133 451 1858 503
rect 0 445 1858 451
rect 0 403 1858 409
rect 0 351 369 403
rect 421 351 1437 403
rect 1489 351 1858 403
rect 0 345 1858 351
rect 0 303 1858 309
rect 0 251 280 303
rect 332 251 458 303
rect 510 251 1348 303
rect 1400 251 1526 303
rect 1578 251 1858 303
rect 0 245 1858 251
rect 0 -51 1858 -45
rect 0 -103 636 -51
rect 688 -103 814 -51
rect 866 -103 992 -51
rect 1044 -103 1170 -51
rect 1222 -103 1858 -51
rect 0 -109 1858 -103
rect 0 -151 1858 -145
rect 0 -203 13 -151
rect 65 -203 191 -151
rect 243 -203 547 -151
rect 599 -203 903 -151
rect 955 -203 1259 -151
rect 1311 -203 1615 -151
rect 1667 -203 1793 -151
rect 1845 -203 1858 -151
rect 0 -209 1858 -203
rect -162 -251 2020 -245
rect -162 -303 -147 -251
rect -95 -303 1953 -251
rect 2005 -303 2020 -251
rect -162 -309 2020 -303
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
rlabel metal1 912 -665 946 -631 0 AVSS
port 7 nsew
<< end >>
