magic
tech sky130A
magscale 1 2
timestamp 1797932680
<< checkpaint >>
rect -1554 -1763 4836 2063
<< nwell >>
rect -294 -503 3576 803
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
rect 1858 0 1958 200
rect 2036 0 2136 200
rect 2214 0 2314 200
rect 2392 0 2492 200
rect 2570 0 2670 200
rect 2748 0 2848 200
rect 2926 0 3026 200
rect 3104 0 3204 200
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
rect 1958 188 2036 200
rect 1958 12 1980 188
rect 2014 12 2036 188
rect 1958 0 2036 12
rect 2136 188 2214 200
rect 2136 12 2158 188
rect 2192 12 2214 188
rect 2136 0 2214 12
rect 2314 188 2392 200
rect 2314 12 2336 188
rect 2370 12 2392 188
rect 2314 0 2392 12
rect 2492 188 2570 200
rect 2492 12 2514 188
rect 2548 12 2570 188
rect 2492 0 2570 12
rect 2670 188 2748 200
rect 2670 12 2692 188
rect 2726 12 2748 188
rect 2670 0 2748 12
rect 2848 188 2926 200
rect 2848 12 2870 188
rect 2904 12 2926 188
rect 2848 0 2926 12
rect 3026 188 3104 200
rect 3026 12 3048 188
rect 3082 12 3104 188
rect 3026 0 3104 12
rect 3204 188 3282 200
rect 3204 12 3226 188
rect 3260 12 3282 188
rect 3204 0 3282 12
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
rect 1980 12 2014 188
rect 2158 12 2192 188
rect 2336 12 2370 188
rect 2514 12 2548 188
rect 2692 12 2726 188
rect 2870 12 2904 188
rect 3048 12 3082 188
rect 3226 12 3260 188
<< mvnsubdiff >>
rect -228 713 3510 737
rect -228 -413 -204 713
rect -170 655 3452 679
rect -170 -355 -146 655
rect 3428 -355 3452 655
rect -170 -379 3452 -355
rect 3486 -413 3510 713
rect -228 -437 3510 -413
<< mvnsubdiffcont >>
rect -204 679 3486 713
rect -204 -379 -170 679
rect 3452 -379 3486 679
rect -204 -413 3486 -379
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
rect 1680 294 1780 310
rect 1680 260 1713 294
rect 1747 260 1780 294
rect 1680 200 1780 260
rect 1858 294 1958 310
rect 1858 260 1891 294
rect 1925 260 1958 294
rect 1858 200 1958 260
rect 2748 294 2848 310
rect 2748 260 2781 294
rect 2815 260 2848 294
rect 2036 200 2136 226
rect 2214 200 2314 226
rect 2392 200 2492 226
rect 2570 200 2670 226
rect 2748 200 2848 260
rect 2926 294 3026 310
rect 2926 260 2959 294
rect 2993 260 3026 294
rect 2926 200 3026 260
rect 3104 200 3204 226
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
rect 289 260 323 294
rect 467 260 501 294
rect 1357 260 1391 294
rect 1535 260 1569 294
rect 1713 260 1747 294
rect 1891 260 1925 294
rect 2781 260 2815 294
rect 2959 260 2993 294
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
rect -220 713 3502 729
rect -220 -413 -204 713
rect -170 663 3452 679
rect -170 -363 -154 663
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
rect 1697 260 1713 294
rect 1747 260 1763 294
rect 1446 -4 1480 12
rect 1624 188 1658 204
rect 1624 -160 1658 12
rect 1802 188 1836 360
rect 1875 260 1891 294
rect 1925 260 1941 294
rect 1802 -4 1836 12
rect 1980 188 2014 204
rect 1980 -160 2014 12
rect 2158 188 2192 460
rect 2158 -4 2192 12
rect 2336 188 2370 204
rect 2053 -94 2069 -60
rect 2103 -94 2119 -60
rect 2231 -94 2247 -60
rect 2281 -94 2297 -60
rect 2336 -160 2370 12
rect 2514 188 2548 460
rect 2765 260 2781 294
rect 2815 260 2831 294
rect 2514 -4 2548 12
rect 2692 188 2726 204
rect 2409 -94 2425 -60
rect 2459 -94 2475 -60
rect 2587 -94 2603 -60
rect 2637 -94 2653 -60
rect 2692 -160 2726 12
rect 2870 188 2904 360
rect 2943 260 2959 294
rect 2993 260 3009 294
rect 2870 -4 2904 12
rect 3048 188 3082 204
rect 3048 -60 3082 12
rect 3226 188 3260 204
rect 3226 -60 3260 12
rect 3048 -94 3137 -60
rect 3171 -94 3260 -60
rect 3048 -160 3082 -94
rect 3226 -160 3260 -94
rect 3436 -363 3452 663
rect -170 -379 3452 -363
rect 3486 -413 3502 713
rect -220 -429 3502 -413
<< viali >>
rect -204 679 3486 713
rect -204 -379 -170 679
rect 734 460 768 494
rect 378 360 412 394
rect 289 260 323 294
rect 467 260 501 294
rect 22 -194 56 -160
rect 200 -194 234 -160
rect 1090 460 1124 494
rect 645 -94 679 -60
rect 823 -94 857 -60
rect 556 -194 590 -160
rect 2158 460 2192 494
rect 1446 360 1480 394
rect 1357 260 1391 294
rect 1001 -94 1035 -60
rect 1179 -94 1213 -60
rect 912 -194 946 -160
rect 1802 360 1836 394
rect 1535 260 1569 294
rect 1713 260 1747 294
rect 1268 -194 1302 -160
rect 1891 260 1925 294
rect 1624 -194 1658 -160
rect 2514 460 2548 494
rect 2069 -94 2103 -60
rect 2247 -94 2281 -60
rect 1980 -194 2014 -160
rect 2870 360 2904 394
rect 2781 260 2815 294
rect 2425 -94 2459 -60
rect 2603 -94 2637 -60
rect 2336 -194 2370 -160
rect 2959 260 2993 294
rect 2692 -194 2726 -160
rect 3048 -194 3082 -160
rect 3226 -194 3260 -160
rect 3452 -379 3486 679
rect -204 -413 3486 -379
<< metal1 >>
rect -216 713 3498 725
rect -216 -413 -204 713
rect -170 667 3452 679
rect -170 -367 -158 667
rect 722 503 780 509
rect 722 451 725 503
rect 777 451 780 503
rect 722 445 780 451
rect 1078 503 1136 509
rect 1078 451 1081 503
rect 1133 451 1136 503
rect 1078 445 1136 451
rect 2146 503 2204 509
rect 2146 451 2149 503
rect 2201 451 2204 503
rect 2146 445 2204 451
rect 2502 503 2560 509
rect 2502 451 2505 503
rect 2557 451 2560 503
rect 2502 445 2560 451
rect 366 403 424 409
rect 366 351 369 403
rect 421 351 424 403
rect 366 345 424 351
rect 1434 403 1492 409
rect 1434 351 1437 403
rect 1489 351 1492 403
rect 1434 345 1492 351
rect 1790 403 1848 409
rect 1790 351 1793 403
rect 1845 351 1848 403
rect 1790 345 1848 351
rect 2858 403 2916 409
rect 2858 351 2861 403
rect 2913 351 2916 403
rect 2858 345 2916 351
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
rect 1701 303 1759 309
rect 1701 251 1704 303
rect 1756 251 1759 303
rect 1701 245 1759 251
rect 1879 303 1937 309
rect 1879 251 1882 303
rect 1934 251 1937 303
rect 1879 245 1937 251
rect 2769 303 2827 309
rect 2769 251 2772 303
rect 2824 251 2827 303
rect 2769 245 2827 251
rect 2947 303 3005 309
rect 2947 251 2950 303
rect 3002 251 3005 303
rect 2947 245 3005 251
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
rect 3440 -367 3452 667
rect -170 -379 3452 -367
rect 3486 -413 3498 713
rect -216 -425 3498 -413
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
rect 2149 494 2201 503
rect 2149 460 2158 494
rect 2158 460 2192 494
rect 2192 460 2201 494
rect 2149 451 2201 460
rect 2505 494 2557 503
rect 2505 460 2514 494
rect 2514 460 2548 494
rect 2548 460 2557 494
rect 2505 451 2557 460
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
rect 1793 394 1845 403
rect 1793 360 1802 394
rect 1802 360 1836 394
rect 1836 360 1845 394
rect 1793 351 1845 360
rect 2861 394 2913 403
rect 2861 360 2870 394
rect 2870 360 2904 394
rect 2904 360 2913 394
rect 2861 351 2913 360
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
rect 1704 294 1756 303
rect 1704 260 1713 294
rect 1713 260 1747 294
rect 1747 260 1756 294
rect 1704 251 1756 260
rect 1882 294 1934 303
rect 1882 260 1891 294
rect 1891 260 1925 294
rect 1925 260 1934 294
rect 1882 251 1934 260
rect 2772 294 2824 303
rect 2772 260 2781 294
rect 2781 260 2815 294
rect 2815 260 2824 294
rect 2772 251 2824 260
rect 2950 294 3002 303
rect 2950 260 2959 294
rect 2959 260 2993 294
rect 2993 260 3002 294
rect 2950 251 3002 260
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
<< metal2 >>
rect 0 503 3282 509
rect 0 451 725 503
rect 777 451 1081 503
rect 1133 451 2149 503
rect 2201 451 2505 503
rect 2557 451 3282 503
rect 0 445 3282 451
rect 0 403 3282 409
rect 0 351 369 403
rect 421 351 1437 403
rect 1489 351 1793 403
rect 1845 351 2861 403
rect 2913 351 3282 403
rect 0 345 3282 351
rect 0 303 3282 309
rect 0 251 280 303
rect 332 251 458 303
rect 510 251 1348 303
rect 1400 251 1526 303
rect 1578 251 1704 303
rect 1756 251 1882 303
rect 1934 251 2772 303
rect 2824 251 2950 303
rect 3002 251 3282 303
rect 0 245 3282 251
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
rlabel metal1 1624 -413 1658 -379 0 B
port 6 nsew
<< end >>
