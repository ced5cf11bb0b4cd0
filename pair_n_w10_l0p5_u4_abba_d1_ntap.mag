magic
tech sky130A
magscale 1 2
timestamp 1797932680
<< checkpaint >>
rect -1802 -1949 5084 3949
<< nwell >>
rect -542 2475 3824 2689
rect -542 -475 -328 2475
rect 3610 -475 3824 2475
rect -542 -689 3824 -475
<< mvnmos >>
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
rect 2214 0 2314 2000
rect 2392 0 2492 2000
rect 2570 0 2670 2000
rect 2748 0 2848 2000
rect 2926 0 3026 2000
rect 3104 0 3204 2000
<< mvndiff >>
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
rect 2314 1988 2392 2000
rect 2314 12 2336 1988
rect 2370 12 2392 1988
rect 2314 0 2392 12
rect 2492 1988 2570 2000
rect 2492 12 2514 1988
rect 2548 12 2570 1988
rect 2492 0 2570 12
rect 2670 1988 2748 2000
rect 2670 12 2692 1988
rect 2726 12 2748 1988
rect 2670 0 2748 12
rect 2848 1988 2926 2000
rect 2848 12 2870 1988
rect 2904 12 2926 1988
rect 2848 0 2926 12
rect 3026 1988 3104 2000
rect 3026 12 3048 1988
rect 3082 12 3104 1988
rect 3026 0 3104 12
rect 3204 1988 3282 2000
rect 3204 12 3226 1988
rect 3260 12 3282 1988
rect 3204 0 3282 12
<< mvndiffc >>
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
rect 2336 12 2370 1988
rect 2514 12 2548 1988
rect 2692 12 2726 1988
rect 2870 12 2904 1988
rect 3048 12 3082 1988
rect 3226 12 3260 1988
<< mvpsubdiff >>
rect -162 1976 -80 2000
rect -162 -285 -138 1976
rect -104 -285 -80 1976
rect 3362 1976 3444 2000
rect -162 -309 -80 -285
rect 3362 -285 3386 1976
rect 3420 -285 3444 1976
rect 3362 -309 3444 -285
<< mvnsubdiff >>
rect -476 2599 3758 2623
rect -476 -599 -452 2599
rect -418 2541 3700 2565
rect -418 -541 -394 2541
rect 3676 -541 3700 2541
rect -418 -565 3700 -541
rect 3734 -599 3758 2599
rect -476 -623 3758 -599
<< mvpsubdiffcont >>
rect -138 -285 -104 1976
rect 3386 -285 3420 1976
<< mvnsubdiffcont >>
rect -452 2565 3734 2599
rect -452 -565 -418 2565
rect 3700 -565 3734 2565
rect -452 -599 3734 -565
<< poly >>
rect 256 2094 356 2110
rect 256 2060 289 2094
rect 323 2060 356 2094
rect 78 2000 178 2026
rect 256 2000 356 2060
rect 434 2094 534 2110
rect 434 2060 467 2094
rect 501 2060 534 2094
rect 434 2000 534 2060
rect 1324 2094 1424 2110
rect 1324 2060 1357 2094
rect 1391 2060 1424 2094
rect 612 2000 712 2026
rect 790 2000 890 2026
rect 968 2000 1068 2026
rect 1146 2000 1246 2026
rect 1324 2000 1424 2060
rect 1502 2094 1602 2110
rect 1502 2060 1535 2094
rect 1569 2060 1602 2094
rect 1502 2000 1602 2060
rect 1680 2094 1780 2110
rect 1680 2060 1713 2094
rect 1747 2060 1780 2094
rect 1680 2000 1780 2060
rect 1858 2094 1958 2110
rect 1858 2060 1891 2094
rect 1925 2060 1958 2094
rect 1858 2000 1958 2060
rect 2748 2094 2848 2110
rect 2748 2060 2781 2094
rect 2815 2060 2848 2094
rect 2036 2000 2136 2026
rect 2214 2000 2314 2026
rect 2392 2000 2492 2026
rect 2570 2000 2670 2026
rect 2748 2000 2848 2060
rect 2926 2094 3026 2110
rect 2926 2060 2959 2094
rect 2993 2060 3026 2094
rect 2926 2000 3026 2060
rect 3104 2000 3204 2026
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
rect 1680 -26 1780 0
rect 1858 -26 1958 0
rect 1146 -94 1179 -60
rect 1213 -94 1246 -60
rect 1146 -110 1246 -94
rect 2036 -60 2136 0
rect 2036 -94 2069 -60
rect 2103 -94 2136 -60
rect 2036 -110 2136 -94
rect 2214 -60 2314 0
rect 2214 -94 2247 -60
rect 2281 -94 2314 -60
rect 2214 -110 2314 -94
rect 2392 -60 2492 0
rect 2392 -94 2425 -60
rect 2459 -94 2492 -60
rect 2392 -110 2492 -94
rect 2570 -60 2670 0
rect 2748 -26 2848 0
rect 2926 -26 3026 0
rect 2570 -94 2603 -60
rect 2637 -94 2670 -60
rect 2570 -110 2670 -94
rect 3104 -60 3204 0
rect 3104 -94 3137 -60
rect 3171 -94 3204 -60
rect 3104 -110 3204 -94
<< polycont >>
rect 289 2060 323 2094
rect 467 2060 501 2094
rect 1357 2060 1391 2094
rect 1535 2060 1569 2094
rect 1713 2060 1747 2094
rect 1891 2060 1925 2094
rect 2781 2060 2815 2094
rect 2959 2060 2993 2094
rect 111 -94 145 -60
rect 645 -94 679 -60
rect 823 -94 857 -60
rect 1001 -94 1035 -60
rect 1179 -94 1213 -60
rect 2069 -94 2103 -60
rect 2247 -94 2281 -60
rect 2425 -94 2459 -60
rect 2603 -94 2637 -60
rect 3137 -94 3171 -60
<< locali >>
rect -468 2599 3750 2615
rect -468 -599 -452 2599
rect -418 2549 3700 2565
rect -418 -549 -402 2549
rect 273 2060 289 2094
rect 323 2060 339 2094
rect -138 1976 -104 1992
rect 22 1988 56 2004
rect 22 -60 56 12
rect 200 1988 234 2004
rect 200 -60 234 12
rect 378 1988 412 2160
rect 451 2060 467 2094
rect 501 2060 517 2094
rect 378 -4 412 12
rect 556 1988 590 2004
rect 22 -94 111 -60
rect 145 -94 234 -60
rect 22 -160 56 -94
rect 200 -160 234 -94
rect 556 -160 590 12
rect 734 1988 768 2260
rect 734 -4 768 12
rect 912 1988 946 2004
rect 629 -94 645 -60
rect 679 -94 695 -60
rect 807 -94 823 -60
rect 857 -94 873 -60
rect 912 -160 946 12
rect 1090 1988 1124 2260
rect 1341 2060 1357 2094
rect 1391 2060 1407 2094
rect 1090 -4 1124 12
rect 1268 1988 1302 2004
rect 985 -94 1001 -60
rect 1035 -94 1051 -60
rect 1163 -94 1179 -60
rect 1213 -94 1229 -60
rect 1268 -160 1302 12
rect 1446 1988 1480 2160
rect 1519 2060 1535 2094
rect 1569 2060 1585 2094
rect 1697 2060 1713 2094
rect 1747 2060 1763 2094
rect 1446 -4 1480 12
rect 1624 1988 1658 2004
rect 1624 -160 1658 12
rect 1802 1988 1836 2160
rect 1875 2060 1891 2094
rect 1925 2060 1941 2094
rect 1802 -4 1836 12
rect 1980 1988 2014 2004
rect 1980 -160 2014 12
rect 2158 1988 2192 2260
rect 2158 -4 2192 12
rect 2336 1988 2370 2004
rect 2053 -94 2069 -60
rect 2103 -94 2119 -60
rect 2231 -94 2247 -60
rect 2281 -94 2297 -60
rect 2336 -160 2370 12
rect 2514 1988 2548 2260
rect 2765 2060 2781 2094
rect 2815 2060 2831 2094
rect 2514 -4 2548 12
rect 2692 1988 2726 2004
rect 2409 -94 2425 -60
rect 2459 -94 2475 -60
rect 2587 -94 2603 -60
rect 2637 -94 2653 -60
rect 2692 -160 2726 12
rect 2870 1988 2904 2160
rect 2943 2060 2959 2094
rect 2993 2060 3009 2094
rect 2870 -4 2904 12
rect 3048 1988 3082 2004
rect 3048 -60 3082 12
rect 3226 1988 3260 2004
rect 3226 -60 3260 12
rect 3048 -94 3137 -60
rect 3171 -94 3260 -60
rect 3048 -160 3082 -94
rect 3226 -160 3260 -94
rect 3386 1976 3420 1992
rect -138 -301 -104 -294
rect 3386 -301 3420 -294
rect 3684 -549 3700 2549
rect -418 -565 3700 -549
rect 3734 -599 3750 2599
rect -468 -615 3750 -599
<< viali >>
rect -452 2565 3734 2599
rect -452 -565 -418 2565
rect 734 2260 768 2294
rect 378 2160 412 2194
rect 289 2060 323 2094
rect -138 -285 -104 1976
rect 467 2060 501 2094
rect 22 -194 56 -160
rect 200 -194 234 -160
rect 1090 2260 1124 2294
rect 645 -94 679 -60
rect 823 -94 857 -60
rect 556 -194 590 -160
rect 2158 2260 2192 2294
rect 1446 2160 1480 2194
rect 1357 2060 1391 2094
rect 1001 -94 1035 -60
rect 1179 -94 1213 -60
rect 912 -194 946 -160
rect 1802 2160 1836 2194
rect 1535 2060 1569 2094
rect 1713 2060 1747 2094
rect 1268 -194 1302 -160
rect 1891 2060 1925 2094
rect 1624 -194 1658 -160
rect 2514 2260 2548 2294
rect 2069 -94 2103 -60
rect 2247 -94 2281 -60
rect 1980 -194 2014 -160
rect 2870 2160 2904 2194
rect 2781 2060 2815 2094
rect 2425 -94 2459 -60
rect 2603 -94 2637 -60
rect 2336 -194 2370 -160
rect 2959 2060 2993 2094
rect 2692 -194 2726 -160
rect 3048 -194 3082 -160
rect 3226 -194 3260 -160
rect -138 -294 -104 -285
rect 3386 -285 3420 1976
rect 3386 -294 3420 -285
rect 3700 -565 3734 2565
rect -452 -599 3734 -565
<< metal1 >>
rect -464 2599 3746 2611
rect -464 -599 -452 2599
rect -418 2553 3700 2565
rect -418 -553 -406 2553
rect 722 2303 780 2309
rect 722 2251 725 2303
rect 777 2251 780 2303
rect 722 2245 780 2251
rect 1078 2303 1136 2309
rect 1078 2251 1081 2303
rect 1133 2251 1136 2303
rect 1078 2245 1136 2251
rect 2146 2303 2204 2309
rect 2146 2251 2149 2303
rect 2201 2251 2204 2303
rect 2146 2245 2204 2251
rect 2502 2303 2560 2309
rect 2502 2251 2505 2303
rect 2557 2251 2560 2303
rect 2502 2245 2560 2251
rect 366 2203 424 2209
rect 366 2151 369 2203
rect 421 2151 424 2203
rect 366 2145 424 2151
rect 1434 2203 1492 2209
rect 1434 2151 1437 2203
rect 1489 2151 1492 2203
rect 1434 2145 1492 2151
rect 1790 2203 1848 2209
rect 1790 2151 1793 2203
rect 1845 2151 1848 2203
rect 1790 2145 1848 2151
rect 2858 2203 2916 2209
rect 2858 2151 2861 2203
rect 2913 2151 2916 2203
rect 2858 2145 2916 2151
rect 277 2103 335 2109
rect 277 2051 280 2103
rect 332 2051 335 2103
rect 277 2045 335 2051
rect 455 2103 513 2109
rect 455 2051 458 2103
rect 510 2051 513 2103
rect 455 2045 513 2051
rect 1345 2103 1403 2109
rect 1345 2051 1348 2103
rect 1400 2051 1403 2103
rect 1345 2045 1403 2051
rect 1523 2103 1581 2109
rect 1523 2051 1526 2103
rect 1578 2051 1581 2103
rect 1523 2045 1581 2051
rect 1701 2103 1759 2109
rect 1701 2051 1704 2103
rect 1756 2051 1759 2103
rect 1701 2045 1759 2051
rect 1879 2103 1937 2109
rect 1879 2051 1882 2103
rect 1934 2051 1937 2103
rect 1879 2045 1937 2051
rect 2769 2103 2827 2109
rect 2769 2051 2772 2103
rect 2824 2051 2827 2103
rect 2769 2045 2827 2051
rect 2947 2103 3005 2109
rect 2947 2051 2950 2103
rect 3002 2051 3005 2103
rect 2947 2045 3005 2051
rect -150 1976 -92 1988
rect -150 -251 -138 1976
rect -104 -251 -92 1976
rect 3374 1976 3432 1988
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
rect 2057 -51 2115 -45
rect 2057 -103 2060 -51
rect 2112 -103 2115 -51
rect 2057 -109 2115 -103
rect 2235 -51 2293 -45
rect 2235 -103 2238 -51
rect 2290 -103 2293 -51
rect 2235 -109 2293 -103
rect 2413 -51 2471 -45
rect 2413 -103 2416 -51
rect 2468 -103 2471 -51
rect 2413 -109 2471 -103
rect 2591 -51 2649 -45
rect 2591 -103 2594 -51
rect 2646 -103 2649 -51
rect 2591 -109 2649 -103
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
rect 1968 -151 2026 -145
rect 1968 -203 1971 -151
rect 2023 -203 2026 -151
rect 1968 -209 2026 -203
rect 2324 -151 2382 -145
rect 2324 -203 2327 -151
rect 2379 -203 2382 -151
rect 2324 -209 2382 -203
rect 2680 -151 2738 -145
rect 2680 -203 2683 -151
rect 2735 -203 2738 -151
rect 2680 -209 2738 -203
rect 3036 -151 3094 -145
rect 3036 -203 3039 -151
rect 3091 -203 3094 -151
rect 3036 -209 3094 -203
rect 3214 -151 3272 -145
rect 3214 -203 3217 -151
rect 3269 -203 3272 -151
rect 3214 -209 3272 -203
rect -150 -303 -147 -251
rect -95 -303 -92 -251
rect -150 -309 -92 -303
rect 3374 -251 3386 1976
rect 3420 -251 3432 1976
rect 3374 -303 3377 -251
rect 3429 -303 3432 -251
rect 3374 -309 3432 -303
rect 3688 -553 3700 2553
rect -418 -565 3700 -553
rect 3734 -599 3746 2599
rect -464 -611 3746 -599
<< via1 >>
rect 725 2294 777 2303
rect 725 2260 734 2294
rect 734 2260 768 2294
rect 768 2260 777 2294
rect 725 2251 777 2260
rect 1081 2294 1133 2303
rect 1081 2260 1090 2294
rect 1090 2260 1124 2294
rect 1124 2260 1133 2294
rect 1081 2251 1133 2260
rect 2149 2294 2201 2303
rect 2149 2260 2158 2294
rect 2158 2260 2192 2294
rect 2192 2260 2201 2294
rect 2149 2251 2201 2260
rect 2505 2294 2557 2303
rect 2505 2260 2514 2294
rect 2514 2260 2548 2294
rect 2548 2260 2557 2294
rect 2505 2251 2557 2260
rect 369 2194 421 2203
rect 369 2160 378 2194
rect 378 2160 412 2194
rect 412 2160 421 2194
rect 369 2151 421 2160
rect 1437 2194 1489 2203
rect 1437 2160 1446 2194
rect 1446 2160 1480 2194
rect 1480 2160 1489 2194
rect 1437 2151 1489 2160
rect 1793 2194 1845 2203
rect 1793 2160 1802 2194
rect 1802 2160 1836 2194
rect 1836 2160 1845 2194
rect 1793 2151 1845 2160
rect 2861 2194 2913 2203
rect 2861 2160 2870 2194
rect 2870 2160 2904 2194
rect 2904 2160 2913 2194
rect 2861 2151 2913 2160
rect 280 2094 332 2103
rect 280 2060 289 2094
rect 289 2060 323 2094
rect 323 2060 332 2094
rect 280 2051 332 2060
rect 458 2094 510 2103
rect 458 2060 467 2094
rect 467 2060 501 2094
rect 501 2060 510 2094
rect 458 2051 510 2060
rect 1348 2094 1400 2103
rect 1348 2060 1357 2094
rect 1357 2060 1391 2094
rect 1391 2060 1400 2094
rect 1348 2051 1400 2060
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
rect 1882 2094 1934 2103
rect 1882 2060 1891 2094
rect 1891 2060 1925 2094
rect 1925 2060 1934 2094
rect 1882 2051 1934 2060
rect 2772 2094 2824 2103
rect 2772 2060 2781 2094
rect 2781 2060 2815 2094
rect 2815 2060 2824 2094
rect 2772 2051 2824 2060
rect 2950 2094 3002 2103
rect 2950 2060 2959 2094
rect 2959 2060 2993 2094
rect 2993 2060 3002 2094
rect 2950 2051 3002 2060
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
rect 2060 -60 2112 -51
rect 2060 -94 2069 -60
rect 2069 -94 2103 -60
rect 2103 -94 2112 -60
rect 2060 -103 2112 -94
rect 2238 -60 2290 -51
rect 2238 -94 2247 -60
rect 2247 -94 2281 -60
rect 2281 -94 2290 -60
rect 2238 -103 2290 -94
rect 2416 -60 2468 -51
rect 2416 -94 2425 -60
rect 2425 -94 2459 -60
rect 2459 -94 2468 -60
rect 2416 -103 2468 -94
rect 2594 -60 2646 -51
rect 2594 -94 2603 -60
rect 2603 -94 2637 -60
rect 2637 -94 2646 -60
rect 2594 -103 2646 -94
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
rect 1971 -160 2023 -151
rect 1971 -194 1980 -160
rect 1980 -194 2014 -160
rect 2014 -194 2023 -160
rect 1971 -203 2023 -194
rect 2327 -160 2379 -151
rect 2327 -194 2336 -160
rect 2336 -194 2370 -160
rect 2370 -194 2379 -160
rect 2327 -203 2379 -194
rect 2683 -160 2735 -151
rect 2683 -194 2692 -160
rect 2692 -194 2726 -160
rect 2726 -194 2735 -160
rect 2683 -203 2735 -194
rect 3039 -160 3091 -151
rect 3039 -194 3048 -160
rect 3048 -194 3082 -160
rect 3082 -194 3091 -160
rect 3039 -203 3091 -194
rect 3217 -160 3269 -151
rect 3217 -194 3226 -160
rect 3226 -194 3260 -160
rect 3260 -194 3269 -160
rect 3217 -203 3269 -194
rect -147 -294 -138 -251
rect -138 -294 -104 -251
rect -104 -294 -95 -251
rect -147 -303 -95 -294
rect 3377 -294 3386 -251
rect 3386 -294 3420 -251
rect 3420 -294 3429 -251
rect 3377 -303 3429 -294
<< metal2 >>
rect 0 2303 3282 2309
rect 0 2251 725 2303
rect 777 2251 1081 2303
rect 1133 2251 2149 2303
rect 2201 2251 2505 2303
rect 2557 2251 3282 2303
rect 0 2245 3282 2251
rect 0 2203 3282 2209
rect 0 2151 369 2203
rect 421 2151 1437 2203
rect 1489 2151 1793 2203
rect 1845 2151 2861 2203
rect 2913 2151 3282 2203
rect 0 2145 3282 2151
rect 0 2103 3282 2109
rect 0 2051 280 2103
rect 332 2051 458 2103
rect 510 2051 1348 2103
rect 1400 2051 1526 2103
rect 1578 2051 1704 2103
rect 1756 2051 1882 2103
rect 1934 2051 2772 2103
rect 2824 2051 2950 2103
rect 3002 2051 3282 2103
rect 0 2045 3282 2051
rect 0 -51 3282 -45
rect 0 -103 636 -51
rect 688 -103 814 -51
rect 866 -103 992 -51
rect 1044 -103 1170 -51
rect 1222 -103 2060 -51
rect 2112 -103 2238 -51
rect 2290 -103 2416 -51
rect 2468 -103 2594 -51
rect 2646 -103 3282 -51
rect 0 -109 3282 -103
rect 0 -151 3282 -145
rect 0 -203 13 -151
rect 65 -203 191 -151
rect 243 -203 547 -151
rect 599 -203 903 -151
rect 955 -203 1259 -151
rect 1311 -203 1615 -151
rect 1667 -203 1971 -151
rect 2023 -203 2327 -151
rect 2379 -203 2683 -151
rect 2735 -203 3039 -151
rect 3091 -203 3217 -151
rect 3269 -203 3282 -151
rect 0 -209 3282 -203
rect -162 -251 3444 -245
rect -162 -303 -147 -251
rect -95 -303 3377 -251
rect 3429 -303 3444 -251
rect -162 -309 3444 -303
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
rlabel metal1 1624 -599 1658 -565 0 AVDD
port 7 nsew
<< end >>
