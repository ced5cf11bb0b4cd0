magic
tech sky130A
magscale 1 2
timestamp 1797932680
<< checkpaint >>
rect -1422 -1631 12036 3731
<< mvnmos >>
rect 78 0 878 2000
rect 956 0 1756 2000
rect 1834 0 2634 2000
rect 2712 0 3512 2000
rect 3590 0 4390 2000
rect 4468 0 5268 2000
rect 5346 0 6146 2000
rect 6224 0 7024 2000
rect 7102 0 7902 2000
rect 7980 0 8780 2000
rect 8858 0 9658 2000
rect 9736 0 10536 2000
<< mvndiff >>
rect 0 1988 78 2000
rect 0 12 22 1988
rect 56 12 78 1988
rect 0 0 78 12
rect 878 1988 956 2000
rect 878 12 900 1988
rect 934 12 956 1988
rect 878 0 956 12
rect 1756 1988 1834 2000
rect 1756 12 1778 1988
rect 1812 12 1834 1988
rect 1756 0 1834 12
rect 2634 1988 2712 2000
rect 2634 12 2656 1988
rect 2690 12 2712 1988
rect 2634 0 2712 12
rect 3512 1988 3590 2000
rect 3512 12 3534 1988
rect 3568 12 3590 1988
rect 3512 0 3590 12
rect 4390 1988 4468 2000
rect 4390 12 4412 1988
rect 4446 12 4468 1988
rect 4390 0 4468 12
rect 5268 1988 5346 2000
rect 5268 12 5290 1988
rect 5324 12 5346 1988
rect 5268 0 5346 12
rect 6146 1988 6224 2000
rect 6146 12 6168 1988
rect 6202 12 6224 1988
rect 6146 0 6224 12
rect 7024 1988 7102 2000
rect 7024 12 7046 1988
rect 7080 12 7102 1988
rect 7024 0 7102 12
rect 7902 1988 7980 2000
rect 7902 12 7924 1988
rect 7958 12 7980 1988
rect 7902 0 7980 12
rect 8780 1988 8858 2000
rect 8780 12 8802 1988
rect 8836 12 8858 1988
rect 8780 0 8858 12
rect 9658 1988 9736 2000
rect 9658 12 9680 1988
rect 9714 12 9736 1988
rect 9658 0 9736 12
rect 10536 1988 10614 2000
rect 10536 12 10558 1988
rect 10592 12 10614 1988
rect 10536 0 10614 12
<< mvndiffc >>
rect 22 12 56 1988
rect 900 12 934 1988
rect 1778 12 1812 1988
rect 2656 12 2690 1988
rect 3534 12 3568 1988
rect 4412 12 4446 1988
rect 5290 12 5324 1988
rect 6168 12 6202 1988
rect 7046 12 7080 1988
rect 7924 12 7958 1988
rect 8802 12 8836 1988
rect 9680 12 9714 1988
rect 10558 12 10592 1988
<< mvpsubdiff >>
rect -162 2447 10776 2471
rect -162 -347 -138 2447
rect -104 2389 10718 2413
rect -104 -289 -80 2389
rect 10694 -289 10718 2389
rect -104 -313 10718 -289
rect 10752 -347 10776 2447
rect -162 -371 10776 -347
<< mvpsubdiffcont >>
rect -138 2413 10752 2447
rect -138 -313 -104 2413
rect 10718 -313 10752 2413
rect -138 -347 10752 -313
<< poly >>
rect 1834 2094 2634 2110
rect 1834 2060 2217 2094
rect 2251 2060 2634 2094
rect 78 2000 878 2026
rect 956 2000 1756 2026
rect 1834 2000 2634 2060
rect 2712 2094 3512 2110
rect 2712 2060 3095 2094
rect 3129 2060 3512 2094
rect 2712 2000 3512 2060
rect 7102 2094 7902 2110
rect 7102 2060 7485 2094
rect 7519 2060 7902 2094
rect 3590 2000 4390 2026
rect 4468 2000 5268 2026
rect 5346 2000 6146 2026
rect 6224 2000 7024 2026
rect 7102 2000 7902 2060
rect 7980 2094 8780 2110
rect 7980 2060 8363 2094
rect 8397 2060 8780 2094
rect 7980 2000 8780 2060
rect 8858 2000 9658 2026
rect 9736 2000 10536 2026
rect 78 -60 878 0
rect 78 -94 461 -60
rect 495 -94 878 -60
rect 78 -110 878 -94
rect 956 -60 1756 0
rect 1834 -26 2634 0
rect 2712 -26 3512 0
rect 956 -94 1339 -60
rect 1373 -94 1756 -60
rect 956 -110 1756 -94
rect 3590 -60 4390 0
rect 3590 -94 3973 -60
rect 4007 -94 4390 -60
rect 3590 -110 4390 -94
rect 4468 -60 5268 0
rect 4468 -94 4851 -60
rect 4885 -94 5268 -60
rect 4468 -110 5268 -94
rect 5346 -60 6146 0
rect 5346 -94 5729 -60
rect 5763 -94 6146 -60
rect 5346 -110 6146 -94
rect 6224 -60 7024 0
rect 7102 -26 7902 0
rect 7980 -26 8780 0
rect 6224 -94 6607 -60
rect 6641 -94 7024 -60
rect 6224 -110 7024 -94
rect 8858 -60 9658 0
rect 8858 -94 9241 -60
rect 9275 -94 9658 -60
rect 8858 -110 9658 -94
rect 9736 -60 10536 0
rect 9736 -94 10119 -60
rect 10153 -94 10536 -60
rect 9736 -110 10536 -94
<< polycont >>
rect 2217 2060 2251 2094
rect 3095 2060 3129 2094
rect 7485 2060 7519 2094
rect 8363 2060 8397 2094
rect 461 -94 495 -60
rect 1339 -94 1373 -60
rect 3973 -94 4007 -60
rect 4851 -94 4885 -60
rect 5729 -94 5763 -60
rect 6607 -94 6641 -60
rect 9241 -94 9275 -60
rect 10119 -94 10153 -60
<< locali >>
rect -154 2447 10768 2463
rect -154 -347 -138 2447
rect -104 2397 10718 2413
rect -104 -297 -88 2397
rect 2201 2060 2217 2094
rect 2251 2060 2267 2094
rect 22 1988 56 2004
rect 22 -60 56 12
rect 900 1988 934 2004
rect 900 -60 934 12
rect 1778 1988 1812 2004
rect 1778 -60 1812 12
rect 2656 1988 2690 2160
rect 3079 2060 3095 2094
rect 3129 2060 3145 2094
rect 2656 -4 2690 12
rect 3534 1988 3568 2004
rect 22 -94 461 -60
rect 495 -94 1339 -60
rect 1373 -94 1812 -60
rect 22 -160 56 -94
rect 900 -160 934 -94
rect 1778 -160 1812 -94
rect 3534 -160 3568 12
rect 4412 1988 4446 2260
rect 4412 -4 4446 12
rect 5290 1988 5324 2004
rect 3957 -94 3973 -60
rect 4007 -94 4023 -60
rect 4835 -94 4851 -60
rect 4885 -94 4901 -60
rect 5290 -160 5324 12
rect 6168 1988 6202 2260
rect 7469 2060 7485 2094
rect 7519 2060 7535 2094
rect 6168 -4 6202 12
rect 7046 1988 7080 2004
rect 5713 -94 5729 -60
rect 5763 -94 5779 -60
rect 6591 -94 6607 -60
rect 6641 -94 6657 -60
rect 7046 -160 7080 12
rect 7924 1988 7958 2160
rect 8347 2060 8363 2094
rect 8397 2060 8413 2094
rect 7924 -4 7958 12
rect 8802 1988 8836 2004
rect 8802 -60 8836 12
rect 9680 1988 9714 2004
rect 9680 -60 9714 12
rect 10558 1988 10592 2004
rect 10558 -60 10592 12
rect 8802 -94 9241 -60
rect 9275 -94 10119 -60
rect 10153 -94 10592 -60
rect 8802 -160 8836 -94
rect 9680 -160 9714 -94
rect 10558 -160 10592 -94
rect 10702 -297 10718 2397
rect -104 -313 10718 -297
rect 10752 -347 10768 2447
rect -154 -363 10768 -347
<< viali >>
rect -138 2413 10752 2447
rect -138 -313 -104 2413
rect 4412 2260 4446 2294
rect 2656 2160 2690 2194
rect 2217 2060 2251 2094
rect 3095 2060 3129 2094
rect 22 -194 56 -160
rect 900 -194 934 -160
rect 1778 -194 1812 -160
rect 6168 2260 6202 2294
rect 3973 -94 4007 -60
rect 4851 -94 4885 -60
rect 3534 -194 3568 -160
rect 7924 2160 7958 2194
rect 7485 2060 7519 2094
rect 5729 -94 5763 -60
rect 6607 -94 6641 -60
rect 5290 -194 5324 -160
rect 8363 2060 8397 2094
rect 7046 -194 7080 -160
rect 8802 -194 8836 -160
rect 9680 -194 9714 -160
rect 10558 -194 10592 -160
rect 10718 -313 10752 2413
rect -138 -347 10752 -313
<< metal1 >>
rect -150 2447 10764 2459
rect -150 -347 -138 2447
rect -104 2401 10718 2413
rect -104 -301 -92 2401
rect 4400 2303 4458 2309
rect 4400 2251 4403 2303
rect 4455 2251 4458 2303
rect 4400 2245 4458 2251
rect 6156 2303 6214 2309
rect 6156 2251 6159 2303
rect 6211 2251 6214 2303
rect 6156 2245 6214 2251
rect 2644 2203 2702 2209
rect 2644 2151 2647 2203
rect 2699 2151 2702 2203
rect 2644 2145 2702 2151
rect 7912 2203 7970 2209
rect 7912 2151 7915 2203
rect 7967 2151 7970 2203
rect 7912 2145 7970 2151
rect 2205 2103 2263 2109
rect 2205 2051 2208 2103
rect 2260 2051 2263 2103
rect 2205 2045 2263 2051
rect 3083 2103 3141 2109
rect 3083 2051 3086 2103
rect 3138 2051 3141 2103
rect 3083 2045 3141 2051
rect 7473 2103 7531 2109
rect 7473 2051 7476 2103
rect 7528 2051 7531 2103
rect 7473 2045 7531 2051
rect 8351 2103 8409 2109
rect 8351 2051 8354 2103
rect 8406 2051 8409 2103
rect 8351 2045 8409 2051
rect 3961 -51 4019 -45
rect 3961 -103 3964 -51
rect 4016 -103 4019 -51
rect 3961 -109 4019 -103
rect 4839 -51 4897 -45
rect 4839 -103 4842 -51
rect 4894 -103 4897 -51
rect 4839 -109 4897 -103
rect 5717 -51 5775 -45
rect 5717 -103 5720 -51
rect 5772 -103 5775 -51
rect 5717 -109 5775 -103
rect 6595 -51 6653 -45
rect 6595 -103 6598 -51
rect 6650 -103 6653 -51
rect 6595 -109 6653 -103
rect 10 -151 68 -145
rect 10 -203 13 -151
rect 65 -203 68 -151
rect 10 -209 68 -203
rect 888 -151 946 -145
rect 888 -203 891 -151
rect 943 -203 946 -151
rect 888 -209 946 -203
rect 1766 -151 1824 -145
rect 1766 -203 1769 -151
rect 1821 -203 1824 -151
rect 1766 -209 1824 -203
rect 3522 -151 3580 -145
rect 3522 -203 3525 -151
rect 3577 -203 3580 -151
rect 3522 -209 3580 -203
rect 5278 -151 5336 -145
rect 5278 -203 5281 -151
rect 5333 -203 5336 -151
rect 5278 -209 5336 -203
rect 7034 -151 7092 -145
rect 7034 -203 7037 -151
rect 7089 -203 7092 -151
rect 7034 -209 7092 -203
rect 8790 -151 8848 -145
rect 8790 -203 8793 -151
rect 8845 -203 8848 -151
rect 8790 -209 8848 -203
rect 9668 -151 9726 -145
rect 9668 -203 9671 -151
rect 9723 -203 9726 -151
rect 9668 -209 9726 -203
rect 10546 -151 10604 -145
rect 10546 -203 10549 -151
rect 10601 -203 10604 -151
rect 10546 -209 10604 -203
rect 10706 -301 10718 2401
rect -104 -313 10718 -301
rect 10752 -347 10764 2447
rect -150 -359 10764 -347
<< via1 >>
rect 4403 2294 4455 2303
rect 4403 2260 4412 2294
rect 4412 2260 4446 2294
rect 4446 2260 4455 2294
rect 4403 2251 4455 2260
rect 6159 2294 6211 2303
rect 6159 2260 6168 2294
rect 6168 2260 6202 2294
rect 6202 2260 6211 2294
rect 6159 2251 6211 2260
rect 2647 2194 2699 2203
rect 2647 2160 2656 2194
rect 2656 2160 2690 2194
rect 2690 2160 2699 2194
rect 2647 2151 2699 2160
rect 7915 2194 7967 2203
rect 7915 2160 7924 2194
rect 7924 2160 7958 2194
rect 7958 2160 7967 2194
rect 7915 2151 7967 2160
rect 2208 2094 2260 2103
rect 2208 2060 2217 2094
rect 2217 2060 2251 2094
rect 2251 2060 2260 2094
rect 2208 2051 2260 2060
rect 3086 2094 3138 2103
rect 3086 2060 3095 2094
rect 3095 2060 3129 2094
rect 3129 2060 3138 2094
rect 3086 2051 3138 2060
rect 7476 2094 7528 2103
rect 7476 2060 7485 2094
rect 7485 2060 7519 2094
rect 7519 2060 7528 2094
rect 7476 2051 7528 2060
rect 8354 2094 8406 2103
rect 8354 2060 8363 2094
rect 8363 2060 8397 2094
rect 8397 2060 8406 2094
rect 8354 2051 8406 2060
rect 3964 -60 4016 -51
rect 3964 -94 3973 -60
rect 3973 -94 4007 -60
rect 4007 -94 4016 -60
rect 3964 -103 4016 -94
rect 4842 -60 4894 -51
rect 4842 -94 4851 -60
rect 4851 -94 4885 -60
rect 4885 -94 4894 -60
rect 4842 -103 4894 -94
rect 5720 -60 5772 -51
rect 5720 -94 5729 -60
rect 5729 -94 5763 -60
rect 5763 -94 5772 -60
rect 5720 -103 5772 -94
rect 6598 -60 6650 -51
rect 6598 -94 6607 -60
rect 6607 -94 6641 -60
rect 6641 -94 6650 -60
rect 6598 -103 6650 -94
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
rect 1769 -160 1821 -151
rect 1769 -194 1778 -160
rect 1778 -194 1812 -160
rect 1812 -194 1821 -160
rect 1769 -203 1821 -194
rect 3525 -160 3577 -151
rect 3525 -194 3534 -160
rect 3534 -194 3568 -160
rect 3568 -194 3577 -160
rect 3525 -203 3577 -194
rect 5281 -160 5333 -151
rect 5281 -194 5290 -160
rect 5290 -194 5324 -160
rect 5324 -194 5333 -160
rect 5281 -203 5333 -194
rect 7037 -160 7089 -151
rect 7037 -194 7046 -160
rect 7046 -194 7080 -160
rect 7080 -194 7089 -160
rect 7037 -203 7089 -194
rect 8793 -160 8845 -151
rect 8793 -194 8802 -160
rect 8802 -194 8836 -160
rect 8836 -194 8845 -160
rect 8793 -203 8845 -194
rect 9671 -160 9723 -151
rect 9671 -194 9680 -160
rect 9680 -194 9714 -160
rect 9714 -194 9723 -160
rect 9671 -203 9723 -194
rect 10549 -160 10601 -151
rect 10549 -194 10558 -160
rect 10558 -194 10592 -160
rect 10592 -194 10601 -160
rect 10549 -203 10601 -194
<< metal2 >>
rect 0 2303 10614 2309
rect 0 2251 4403 2303
rect 4455 2251 6159 2303
rect 6211 2251 10614 2303
rect 0 2245 10614 2251
rect 0 2203 10614 2209
rect 0 2151 2647 2203
rect 2699 2151 7915 2203
rect 7967 2151 10614 2203
rect 0 2145 10614 2151
rect 0 2103 10614 2109
rect 0 2051 2208 2103
rect 2260 2051 3086 2103
rect 3138 2051 7476 2103
rect 7528 2051 8354 2103
rect 8406 2051 10614 2103
rect 0 2045 10614 2051
rect 0 -51 10614 -45
rect 0 -103 3964 -51
rect 4016 -103 4842 -51
rect 4894 -103 5720 -51
rect 5772 -103 6598 -51
rect 6650 -103 10614 -51
rect 0 -109 10614 -103
rect 0 -151 10614 -145
rect 0 -203 13 -151
rect 65 -203 891 -151
rect 943 -203 1769 -151
rect 1821 -203 3525 -151
rect 3577 -203 5281 -151
rect 5333 -203 7037 -151
rect 7089 -203 8793 -151
rect 8845 -203 9671 -151
rect 9723 -203 10549 -151
rect 10601 -203 10614 -151
rect 0 -209 10614 -203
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
rlabel metal1 5290 -347 5324 -313 0 B
port 6 nsew
<< end >>
