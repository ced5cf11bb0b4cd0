magic
tech sky130A
magscale 1 2
timestamp 1797932680
<< checkpaint >>
rect -1568 -1715 3782 3715
<< nwell >>
rect -308 -455 2522 2455
<< mvpmos >>
rect 78 0 178 2000
rect 256 0 356 2000
rect 434 0 534 2000
rect 612 0 712 2000
rect 790 0 890 2000
rect 968 0 1068 2000
rect 1146 0 1246 2000
rect 1324 0 1424 2000
rect 1502 0 1602 2000
rect 1680 0 1780 2000
rect 1858 0 1958 2000
rect 2036 0 2136 2000
<< mvpdiff >>
rect 0 1988 78 2000
rect 0 12 22 1988
rect 56 12 78 1988
rect 0 0 78 12
rect 178 1988 256 2000
rect 178 12 200 1988
rect 234 12 256 1988
rect 178 0 256 12
rect 356 1988 434 2000
rect 356 12 378 1988
rect 412 12 434 1988
rect 356 0 434 12
rect 534 1988 612 2000
rect 534 12 556 1988
rect 590 12 612 1988
rect 534 0 612 12
rect 712 1988 790 2000
rect 712 12 734 1988
rect 768 12 790 1988
rect 712 0 790 12
rect 890 1988 968 2000
rect 890 12 912 1988
rect 946 12 968 1988
rect 890 0 968 12
rect 1068 1988 1146 2000
rect 1068 12 1090 1988
rect 1124 12 1146 1988
rect 1068 0 1146 12
rect 1246 1988 1324 2000
rect 1246 12 1268 1988
rect 1302 12 1324 1988
rect 1246 0 1324 12
rect 1424 1988 1502 2000
rect 1424 12 1446 1988
rect 1480 12 1502 1988
rect 1424 0 1502 12
rect 1602 1988 1680 2000
rect 1602 12 1624 1988
rect 1658 12 1680 1988
rect 1602 0 1680 12
rect 1780 1988 1858 2000
rect 1780 12 1802 1988
rect 1836 12 1858 1988
rect 1780 0 1858 12
rect 1958 1988 2036 2000
rect 1958 12 1980 1988
rect 2014 12 2036 1988
rect 1958 0 2036 12
rect 2136 1988 2214 2000
rect 2136 12 2158 1988
rect 2192 12 2214 1988
rect 2136 0 2214 12
<< mvpdiffc >>
rect 22 12 56 1988
rect 200 12 234 1988
rect 378 12 412 1988
rect 556 12 590 1988
rect 734 12 768 1988
rect 912 12 946 1988
rect 1090 12 1124 1988
rect 1268 12 1302 1988
rect 1446 12 1480 1988
rect 1624 12 1658 1988
rect 1802 12 1836 1988
rect 1980 12 2014 1988
rect 2158 12 2192 1988
<< mvnsubdiff >>
rect -162 1976 -80 2000
rect -162 -285 -138 1976
rect -104 -285 -80 1976
rect 2294 1976 2376 2000
rect -162 -309 -80 -285
rect 2294 -285 2318 1976
rect 2352 -285 2376 1976
rect 2294 -309 2376 -285
<< mvnsubdiffcont >>
rect -138 -285 -104 1976
rect 2318 -285 2352 1976
<< poly >>
rect 434 2094 534 2110
rect 434 2060 467 2094
rect 501 2060 534 2094
rect 78 2000 178 2026
rect 256 2000 356 2026
rect 434 2000 534 2060
rect 612 2094 712 2110
rect 612 2060 645 2094
rect 679 2060 712 2094
rect 612 2000 712 2060
rect 1502 2094 1602 2110
rect 1502 2060 1535 2094
rect 1569 2060 1602 2094
rect 790 2000 890 2026
rect 968 2000 1068 2026
rect 1146 2000 1246 2026
rect 1324 2000 1424 2026
rect 1502 2000 1602 2060
rect 1680 2094 1780 2110
rect 1680 2060 1713 2094
rect 1747 2060 1780 2094
rect 1680 2000 1780 2060
rect 1858 2000 1958 2026
rect 2036 2000 2136 2026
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
rect 1502 -26 1602 0
rect 1680 -26 1780 0
rect 1324 -94 1357 -60
rect 1391 -94 1424 -60
rect 1324 -110 1424 -94
rect 1858 -60 1958 0
rect 1858 -94 1891 -60
rect 1925 -94 1958 -60
rect 1858 -110 1958 -94
rect 2036 -60 2136 0
rect 2036 -94 2069 -60
rect 2103 -94 2136 -60
rect 2036 -110 2136 -94
<< polycont >>
rect 467 2060 501 2094
rect 645 2060 679 2094
rect 1535 2060 1569 2094
rect 1713 2060 1747 2094
rect 111 -94 145 -60
rect 289 -94 323 -60
rect 823 -94 857 -60
rect 1001 -94 1035 -60
rect 1179 -94 1213 -60
rect 1357 -94 1391 -60
rect 1891 -94 1925 -60
rect 2069 -94 2103 -60
<< locali >>
rect 451 2060 467 2094
rect 501 2060 517 2094
rect -138 1976 -104 1992
rect 22 1988 56 2004
rect 22 -60 56 12
rect 200 1988 234 2004
rect 200 -60 234 12
rect 378 1988 412 2004
rect 378 -60 412 12
rect 556 1988 590 2160
rect 629 2060 645 2094
rect 679 2060 695 2094
rect 556 -4 590 12
rect 734 1988 768 2004
rect 22 -94 111 -60
rect 145 -94 289 -60
rect 323 -94 412 -60
rect 22 -160 56 -94
rect 200 -160 234 -94
rect 378 -160 412 -94
rect 734 -160 768 12
rect 912 1988 946 2260
rect 912 -4 946 12
rect 1090 1988 1124 2004
rect 807 -94 823 -60
rect 857 -94 873 -60
rect 985 -94 1001 -60
rect 1035 -94 1051 -60
rect 1090 -160 1124 12
rect 1268 1988 1302 2260
rect 1519 2060 1535 2094
rect 1569 2060 1585 2094
rect 1268 -4 1302 12
rect 1446 1988 1480 2004
rect 1163 -94 1179 -60
rect 1213 -94 1229 -60
rect 1341 -94 1357 -60
rect 1391 -94 1407 -60
rect 1446 -160 1480 12
rect 1624 1988 1658 2160
rect 1697 2060 1713 2094
rect 1747 2060 1763 2094
rect 1624 -4 1658 12
rect 1802 1988 1836 2004
rect 1802 -60 1836 12
rect 1980 1988 2014 2004
rect 1980 -60 2014 12
rect 2158 1988 2192 2004
rect 2158 -60 2192 12
rect 1802 -94 1891 -60
rect 1925 -94 2069 -60
rect 2103 -94 2192 -60
rect 1802 -160 1836 -94
rect 1980 -160 2014 -94
rect 2158 -160 2192 -94
rect 2318 1976 2352 1992
rect -138 -301 -104 -294
rect 2318 -301 2352 -294
<< viali >>
rect 912 2260 946 2294
rect 556 2160 590 2194
rect 467 2060 501 2094
rect -138 -285 -104 1976
rect 645 2060 679 2094
rect 22 -194 56 -160
rect 200 -194 234 -160
rect 378 -194 412 -160
rect 1268 2260 1302 2294
rect 823 -94 857 -60
rect 1001 -94 1035 -60
rect 734 -194 768 -160
rect 1624 2160 1658 2194
rect 1535 2060 1569 2094
rect 1179 -94 1213 -60
rect 1357 -94 1391 -60
rect 1090 -194 1124 -160
rect 1713 2060 1747 2094
rect 1446 -194 1480 -160
rect 1802 -194 1836 -160
rect 1980 -194 2014 -160
rect 2158 -194 2192 -160
rect -138 -294 -104 -285
rect 2318 -285 2352 1976
rect 2318 -294 2352 -285
<< metal1 >>
rect 900 2303 958 2309
rect 900 2251 903 2303
rect 955 2251 958 2303
rect 900 2245 958 2251
rect 1256 2303 1314 2309
rect 1256 2251 1259 2303
rect 1311 2251 1314 2303
rect 1256 2245 1314 2251
rect 544 2203 602 2209
rect 544 2151 547 2203
rect 599 2151 602 2203
rect 544 2145 602 2151
rect 1612 2203 1670 2209
rect 1612 2151 1615 2203
rect 1667 2151 1670 2203
rect 1612 2145 1670 2151
rect 455 2103 513 2109
rect 455 2051 458 2103
rect 510 2051 513 2103
rect 455 2045 513 2051
rect 633 2103 691 2109
rect 633 2051 636 2103
rect 688 2051 691 2103
rect 633 2045 691 2051
rect 1523 2103 1581 2109
rect 1523 2051 1526 2103
rect 1578 2051 1581 2103
rect 1523 2045 1581 2051
rect 1701 2103 1759 2109
rect 1701 2051 1704 2103
rect 1756 2051 1759 2103
rect 1701 2045 1759 2051
rect -150 1976 -92 1988
rect -150 -251 -138 1976
rect -104 -251 -92 1976
rect 2306 1976 2364 1988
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
rect 1345 -51 1403 -45
rect 1345 -103 1348 -51
rect 1400 -103 1403 -51
rect 1345 -109 1403 -103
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
rect 1434 -151 1492 -145
rect 1434 -203 1437 -151
rect 1489 -203 1492 -151
rect 1434 -209 1492 -203
rect 1790 -151 1848 -145
rect 1790 -203 1793 -151
rect 1845 -203 1848 -151
rect 1790 -209 1848 -203
rect 1968 -151 2026 -145
rect 1968 -203 1971 -151
rect 2023 -203 2026 -151
rect 1968 -209 2026 -203
rect 2146 -151 2204 -145
rect 2146 -203 2149 -151
rect 2201 -203 2204 -151
rect 2146 -209 2204 -203
rect -150 -303 -147 -251
rect -95 -303 -92 -251
rect -150 -309 -92 -303
rect 2306 -251 2318 1976
rect 2352 -251 2364 1976
rect 2306 -303 2309 -251
rect 2361 -303 2364 -251
rect 2306 -309 2364 -303
<< via1 >>
rect 903 2294 955 2303
rect 903 2260 912 2294
rect 912 2260 946 2294
rect 946 2260 955 2294
rect 903 2251 955 2260
rect 1259 2294 1311 2303
rect 1259 2260 1268 2294
rect 1268 2260 1302 2294
rect 1302 2260 1311 2294
rect 1259 2251 1311 2260
rect 547 2194 599 2203
rect 547 2160 556 2194
rect 556 2160 590 2194
rect 590 2160 599 2194
rect 547 2151 599 2160
rect 1615 2194 1667 2203
rect 1615 2160 1624 2194
rect 1624 2160 1658 2194
rect 1658 2160 1667 2194
rect 1615 2151 1667 2160
rect 458 2094 510 2103
rect 458 2060 467 2094
rect 467 2060 501 2094
rect 501 2060 510 2094
rect 458 2051 510 2060
rect 636 2094 688 2103
rect 636 2060 645 2094
rect 645 2060 679 2094
rect 679 2060 688 2094
rect 636 2051 688 2060
rect 1526 2094 1578 2103
rect 1526 2060 1535 2094
rect 1535 2060 1569 2094
rect 1569 2060 1578 2094
rect 1526 2051 1578 2060
rect 1704 2094 1756 2103
rect 1704 2060 1713 2094
rect 1713 2060 1747 2094
rect 1747 2060 1756 2094
rect 1704 2051 1756 2060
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
rect 1348 -60 1400 -51
rect 1348 -94 1357 -60
rect 1357 -94 1391 -60
rect 1391 -94 1400 -60
rect 1348 -103 1400 -94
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
rect 1437 -160 1489 -151
rect 1437 -194 1446 -160
rect 1446 -194 1480 -160
rect 1480 -194 1489 -160
rect 1437 -203 1489 -194
rect 1793 -160 1845 -151
rect 1793 -194 1802 -160
rect 1802 -194 1836 -160
rect 1836 -194 1845 -160
rect 1793 -203 1845 -194
rect 1971 -160 2023 -151
rect 1971 -194 1980 -160
rect 1980 -194 2014 -160
rect 2014 -194 2023 -160
rect 1971 -203 2023 -194
rect 2149 -160 2201 -151
rect 2149 -194 2158 -160
rect 2158 -194 2192 -160
rect 2192 -194 2201 -160
rect 2149 -203 2201 -194
rect -147 -294 -138 -251
rect -138 -294 -104 -251
rect -104 -294 -95 -251
rect -147 -303 -95 -294
rect 2309 -294 2318 -251
rect 2318 -294 2352 -251
rect 2352 -294 2361 -251
rect 2309 -303 2361 -294
<< metal2 >>
rect 0 2303 2214 2309
rect 0 2251 903 2303
rect 955 2251 1259 2303
rect 1311 2251 2214 2303
rect 0 2245 2214 2251
rect 0 2203 2214 2209
rect 0 2151 547 2203
rect 599 2151 1615 2203
rect 1667 2151 2214 2203
rect 0 2145 2214 2151
rect 0 2103 2214 2109
rect 0 2051 458 2103
rect 510 2051 636 2103
rect 688 2051 1526 2103
rect 1578 2051 1704 2103
rect 1756 2051 2214 2103
rect 0 2045 2214 2051
rect 0 -51 2214 -45
rect 0 -103 814 -51
rect 866 -103 992 -51
rect 1044 -103 1170 -51
rect 1222 -103 1348 -51
rect 1400 -103 2214 -51
rect 0 -109 2214 -103
rect 0 -151 2214 -145
rect 0 -203 13 -151
rect 65 -203 191 -151
rect 243 -203 369 -151
rect 421 -203 725 -151
rect 777 -203 1081 -151
rect 1133 -203 1437 -151
rect 1489 -203 1793 -151
rect 1845 -203 1971 -151
rect 2023 -203 2149 -151
rect 2201 -203 2214 -151
rect 0 -209 2214 -203
rect -162 -251 2376 -245
rect -162 -303 -147 -251
rect -95 -303 2309 -251
rect 2361 -303 2376 -251
rect -162 -309 2376 -303
<< labels >>
rlabel metal2 22 2160 56 2194 0 D1
port 1 nsew
rlabel metal2 22 2260 56 2294 0 D2
port 2 nsew
rlabel metal2 22 2060 56 2094 0 G1
port 3 nsew
rlabel metal2 22 -94 56 -60 0 G2
port 4 nsew
rlabel metal2 22 -194 56 -160 0 S
port 5 nsew
rlabel metal2 -142 -294 -108 -260 0 B
port 6 nsew
<< end >>
