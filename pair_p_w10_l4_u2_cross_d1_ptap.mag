magic
tech sky130A
magscale 1 2
timestamp 1797932680
<< checkpaint >>
rect -1802 -1949 7780 8567
<< nwell >>
rect -308 -455 6286 7073
<< mvpmos >>
rect 78 4718 878 6718
rect 956 4718 1756 6718
rect 1834 4718 2634 6718
rect 2712 4718 3512 6718
rect 3590 4718 4390 6718
rect 4468 4718 5268 6718
rect 78 0 878 2000
rect 956 0 1756 2000
rect 1834 0 2634 2000
rect 2712 0 3512 2000
rect 3590 0 4390 2000
rect 4468 0 5268 2000
<< mvpdiff >>
rect 0 6706 78 6718
rect 0 4730 22 6706
rect 56 4730 78 6706
rect 0 4718 78 4730
rect 878 6706 956 6718
rect 878 4730 900 6706
rect 934 4730 956 6706
rect 878 4718 956 4730
rect 1756 6706 1834 6718
rect 1756 4730 1778 6706
rect 1812 4730 1834 6706
rect 1756 4718 1834 4730
rect 2634 6706 2712 6718
rect 2634 4730 2656 6706
rect 2690 4730 2712 6706
rect 2634 4718 2712 4730
rect 3512 6706 3590 6718
rect 3512 4730 3534 6706
rect 3568 4730 3590 6706
rect 3512 4718 3590 4730
rect 4390 6706 4468 6718
rect 4390 4730 4412 6706
rect 4446 4730 4468 6706
rect 4390 4718 4468 4730
rect 5268 6706 5346 6718
rect 5268 4730 5290 6706
rect 5324 4730 5346 6706
rect 5268 4718 5346 4730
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
<< mvpdiffc >>
rect 22 4730 56 6706
rect 900 4730 934 6706
rect 1778 4730 1812 6706
rect 2656 4730 2690 6706
rect 3534 4730 3568 6706
rect 4412 4730 4446 6706
rect 5290 4730 5324 6706
rect 22 12 56 1988
rect 900 12 934 1988
rect 1778 12 1812 1988
rect 2656 12 2690 1988
rect 3534 12 3568 1988
rect 4412 12 4446 1988
rect 5290 12 5324 1988
<< mvpsubdiff >>
rect -542 7283 6520 7307
rect -542 -665 -518 7283
rect -484 7225 6462 7249
rect -484 -607 -460 7225
rect 6438 -607 6462 7225
rect -484 -631 6462 -607
rect 6496 -665 6520 7283
rect -542 -689 6520 -665
<< mvnsubdiff >>
rect -162 6694 -80 6718
rect -162 -285 -138 6694
rect -104 -285 -80 6694
rect 5426 6694 5508 6718
rect -162 -309 -80 -285
rect 5426 -285 5450 6694
rect 5484 -285 5508 6694
rect 5426 -309 5508 -285
<< mvpsubdiffcont >>
rect -518 7249 6496 7283
rect -518 -631 -484 7249
rect 6462 -631 6496 7249
rect -518 -665 6496 -631
<< mvnsubdiffcont >>
rect -138 -285 -104 6694
rect 5450 -285 5484 6694
<< poly >>
rect 78 6812 878 6828
rect 78 6778 461 6812
rect 495 6778 878 6812
rect 78 6718 878 6778
rect 956 6812 1756 6828
rect 956 6778 1339 6812
rect 1373 6778 1756 6812
rect 956 6718 1756 6778
rect 1834 6812 2634 6828
rect 1834 6778 2217 6812
rect 2251 6778 2634 6812
rect 1834 6718 2634 6778
rect 4468 6812 5268 6828
rect 4468 6778 4851 6812
rect 4885 6778 5268 6812
rect 2712 6718 3512 6744
rect 3590 6718 4390 6744
rect 4468 6718 5268 6778
rect 78 4692 878 4718
rect 956 4692 1756 4718
rect 1834 4692 2634 4718
rect 2712 4658 3512 4718
rect 2712 4624 3095 4658
rect 3129 4624 3512 4658
rect 2712 4608 3512 4624
rect 3590 4658 4390 4718
rect 4468 4692 5268 4718
rect 3590 4624 3973 4658
rect 4007 4624 4390 4658
rect 3590 4608 4390 4624
rect 956 2094 1756 2110
rect 956 2060 1339 2094
rect 1373 2060 1756 2094
rect 78 2000 878 2026
rect 956 2000 1756 2060
rect 1834 2094 2634 2110
rect 1834 2060 2217 2094
rect 2251 2060 2634 2094
rect 1834 2000 2634 2060
rect 2712 2000 3512 2026
rect 3590 2000 4390 2026
rect 4468 2000 5268 2026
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
rect 461 6778 495 6812
rect 1339 6778 1373 6812
rect 2217 6778 2251 6812
rect 4851 6778 4885 6812
rect 3095 4624 3129 4658
rect 3973 4624 4007 4658
rect 1339 2060 1373 2094
rect 2217 2060 2251 2094
rect 461 -94 495 -60
rect 3095 -94 3129 -60
rect 3973 -94 4007 -60
rect 4851 -94 4885 -60
<< locali >>
rect -534 7283 6512 7299
rect -534 -665 -518 7283
rect -484 7233 6462 7249
rect -484 -615 -468 7233
rect 22 6812 56 6878
rect 900 6812 934 6878
rect 22 6778 461 6812
rect 495 6778 934 6812
rect 1323 6778 1339 6812
rect 1373 6778 1389 6812
rect 2201 6778 2217 6812
rect 2251 6778 2267 6812
rect -138 6694 -104 6710
rect 22 6706 56 6778
rect 22 4714 56 4730
rect 900 6706 934 6778
rect 900 4714 934 4730
rect 1778 6706 1812 6722
rect 1778 4458 1812 4730
rect 2656 6706 2690 6878
rect 4412 6812 4446 6878
rect 5290 6812 5324 6878
rect 4412 6778 4851 6812
rect 4885 6778 5324 6812
rect 2656 4714 2690 4730
rect 3534 6706 3568 6722
rect 3079 4624 3095 4658
rect 3129 4624 3145 4658
rect 3534 4558 3568 4730
rect 4412 6706 4446 6778
rect 4412 4714 4446 4730
rect 5290 6706 5324 6778
rect 5290 4714 5324 4730
rect 5450 6694 5484 6710
rect 3957 4624 3973 4658
rect 4007 4624 4023 4658
rect 1323 2060 1339 2094
rect 1373 2060 1389 2094
rect 22 1988 56 2004
rect 22 -60 56 12
rect 900 1988 934 2004
rect 900 -60 934 12
rect 1778 1988 1812 2160
rect 2201 2060 2217 2094
rect 2251 2060 2267 2094
rect 1778 -4 1812 12
rect 2656 1988 2690 2004
rect 22 -94 461 -60
rect 495 -94 934 -60
rect 22 -160 56 -94
rect 900 -160 934 -94
rect 2656 -160 2690 12
rect 3534 1988 3568 2260
rect 3534 -4 3568 12
rect 4412 1988 4446 2004
rect 4412 -60 4446 12
rect 5290 1988 5324 2004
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
rect 6446 -615 6462 7233
rect -484 -631 6462 -615
rect 6496 -665 6512 7283
rect -534 -681 6512 -665
<< viali >>
rect -518 7249 6496 7283
rect -518 -631 -484 7249
rect 22 6878 56 6912
rect 900 6878 934 6912
rect 2656 6878 2690 6912
rect 1339 6778 1373 6812
rect 2217 6778 2251 6812
rect -138 -285 -104 6694
rect 4412 6878 4446 6912
rect 5290 6878 5324 6912
rect 3095 4624 3129 4658
rect 3973 4624 4007 4658
rect 3534 4524 3568 4558
rect 1778 4424 1812 4458
rect 3534 2260 3568 2294
rect 1778 2160 1812 2194
rect 1339 2060 1373 2094
rect 2217 2060 2251 2094
rect 22 -194 56 -160
rect 900 -194 934 -160
rect 3095 -94 3129 -60
rect 3973 -94 4007 -60
rect 2656 -194 2690 -160
rect 4412 -194 4446 -160
rect 5290 -194 5324 -160
rect -138 -294 -104 -285
rect 5450 -285 5484 6694
rect 5450 -294 5484 -285
rect 6462 -631 6496 7249
rect -518 -665 6496 -631
<< metal1 >>
rect -530 7283 6508 7295
rect -530 -665 -518 7283
rect -484 7237 6462 7249
rect -484 -619 -472 7237
rect 10 6921 68 6927
rect 10 6869 13 6921
rect 65 6869 68 6921
rect 10 6863 68 6869
rect 888 6921 946 6927
rect 888 6869 891 6921
rect 943 6869 946 6921
rect 888 6863 946 6869
rect 2644 6921 2702 6927
rect 2644 6869 2647 6921
rect 2699 6869 2702 6921
rect 2644 6863 2702 6869
rect 4400 6921 4458 6927
rect 4400 6869 4403 6921
rect 4455 6869 4458 6921
rect 4400 6863 4458 6869
rect 5278 6921 5336 6927
rect 5278 6869 5281 6921
rect 5333 6869 5336 6921
rect 5278 6863 5336 6869
rect 6076 6921 6140 6927
rect 6076 6869 6082 6921
rect 6134 6869 6140 6921
rect 1327 6821 1385 6827
rect 1327 6769 1330 6821
rect 1382 6769 1385 6821
rect 1327 6763 1385 6769
rect 2205 6821 2263 6827
rect 2205 6769 2208 6821
rect 2260 6769 2263 6821
rect 2205 6763 2263 6769
rect 5956 6821 6020 6827
rect 5956 6769 5962 6821
rect 6014 6769 6020 6821
rect -150 6694 -92 6706
rect -150 -251 -138 6694
rect -104 -251 -92 6694
rect 5438 6694 5496 6706
rect 3083 4667 3141 4673
rect 3083 4615 3086 4667
rect 3138 4615 3141 4667
rect 3083 4609 3141 4615
rect 3961 4667 4019 4673
rect 3961 4615 3964 4667
rect 4016 4615 4019 4667
rect 3961 4609 4019 4615
rect 3522 4567 3580 4573
rect 3522 4515 3525 4567
rect 3577 4515 3580 4567
rect 3522 4509 3580 4515
rect 1766 4467 1824 4473
rect 1766 4415 1769 4467
rect 1821 4415 1824 4467
rect 1766 4409 1824 4415
rect 3522 2303 3580 2309
rect 3522 2251 3525 2303
rect 3577 2251 3580 2303
rect 3522 2245 3580 2251
rect 1766 2203 1824 2209
rect 1766 2151 1769 2203
rect 1821 2151 1824 2203
rect 1766 2145 1824 2151
rect 1327 2103 1385 2109
rect 1327 2051 1330 2103
rect 1382 2051 1385 2103
rect 1327 2045 1385 2051
rect 2205 2103 2263 2109
rect 2205 2051 2208 2103
rect 2260 2051 2263 2103
rect 2205 2045 2263 2051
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
rect 5438 -251 5450 6694
rect 5484 -251 5496 6694
rect 5596 4667 5660 4673
rect 5596 4615 5602 4667
rect 5654 4615 5660 4667
rect 5596 2103 5660 4615
rect 5716 4567 5780 4573
rect 5716 4515 5722 4567
rect 5774 4515 5780 4567
rect 5716 2203 5780 4515
rect 5836 4467 5900 4473
rect 5836 4415 5842 4467
rect 5894 4415 5900 4467
rect 5836 2303 5900 4415
rect 5836 2251 5842 2303
rect 5894 2251 5900 2303
rect 5836 2245 5900 2251
rect 5716 2151 5722 2203
rect 5774 2151 5780 2203
rect 5716 2145 5780 2151
rect 5596 2051 5602 2103
rect 5654 2051 5660 2103
rect 5596 2045 5660 2051
rect 5956 -51 6020 6769
rect 5956 -103 5962 -51
rect 6014 -103 6020 -51
rect 5956 -109 6020 -103
rect 6076 -151 6140 6869
rect 6076 -203 6082 -151
rect 6134 -203 6140 -151
rect 6076 -209 6140 -203
rect 5438 -303 5441 -251
rect 5493 -303 5496 -251
rect 5438 -309 5496 -303
rect 6450 -619 6462 7237
rect -484 -631 6462 -619
rect 6496 -665 6508 7283
rect -530 -677 6508 -665
<< via1 >>
rect 13 6912 65 6921
rect 13 6878 22 6912
rect 22 6878 56 6912
rect 56 6878 65 6912
rect 13 6869 65 6878
rect 891 6912 943 6921
rect 891 6878 900 6912
rect 900 6878 934 6912
rect 934 6878 943 6912
rect 891 6869 943 6878
rect 2647 6912 2699 6921
rect 2647 6878 2656 6912
rect 2656 6878 2690 6912
rect 2690 6878 2699 6912
rect 2647 6869 2699 6878
rect 4403 6912 4455 6921
rect 4403 6878 4412 6912
rect 4412 6878 4446 6912
rect 4446 6878 4455 6912
rect 4403 6869 4455 6878
rect 5281 6912 5333 6921
rect 5281 6878 5290 6912
rect 5290 6878 5324 6912
rect 5324 6878 5333 6912
rect 5281 6869 5333 6878
rect 6082 6869 6134 6921
rect 1330 6812 1382 6821
rect 1330 6778 1339 6812
rect 1339 6778 1373 6812
rect 1373 6778 1382 6812
rect 1330 6769 1382 6778
rect 2208 6812 2260 6821
rect 2208 6778 2217 6812
rect 2217 6778 2251 6812
rect 2251 6778 2260 6812
rect 2208 6769 2260 6778
rect 5962 6769 6014 6821
rect 3086 4658 3138 4667
rect 3086 4624 3095 4658
rect 3095 4624 3129 4658
rect 3129 4624 3138 4658
rect 3086 4615 3138 4624
rect 3964 4658 4016 4667
rect 3964 4624 3973 4658
rect 3973 4624 4007 4658
rect 4007 4624 4016 4658
rect 3964 4615 4016 4624
rect 3525 4558 3577 4567
rect 3525 4524 3534 4558
rect 3534 4524 3568 4558
rect 3568 4524 3577 4558
rect 3525 4515 3577 4524
rect 1769 4458 1821 4467
rect 1769 4424 1778 4458
rect 1778 4424 1812 4458
rect 1812 4424 1821 4458
rect 1769 4415 1821 4424
rect 3525 2294 3577 2303
rect 3525 2260 3534 2294
rect 3534 2260 3568 2294
rect 3568 2260 3577 2294
rect 3525 2251 3577 2260
rect 1769 2194 1821 2203
rect 1769 2160 1778 2194
rect 1778 2160 1812 2194
rect 1812 2160 1821 2194
rect 1769 2151 1821 2160
rect 1330 2094 1382 2103
rect 1330 2060 1339 2094
rect 1339 2060 1373 2094
rect 1373 2060 1382 2094
rect 1330 2051 1382 2060
rect 2208 2094 2260 2103
rect 2208 2060 2217 2094
rect 2217 2060 2251 2094
rect 2251 2060 2260 2094
rect 2208 2051 2260 2060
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
rect 5602 4615 5654 4667
rect 5722 4515 5774 4567
rect 5842 4415 5894 4467
rect 5842 2251 5894 2303
rect 5722 2151 5774 2203
rect 5602 2051 5654 2103
rect 5962 -103 6014 -51
rect 6082 -203 6134 -151
rect 5441 -294 5450 -251
rect 5450 -294 5484 -251
rect 5484 -294 5493 -251
rect 5441 -303 5493 -294
<< metal2 >>
rect 0 6921 6140 6927
rect 0 6869 13 6921
rect 65 6869 891 6921
rect 943 6869 2647 6921
rect 2699 6869 4403 6921
rect 4455 6869 5281 6921
rect 5333 6869 6082 6921
rect 6134 6869 6140 6921
rect 0 6863 6140 6869
rect 0 6821 6140 6827
rect 0 6769 1330 6821
rect 1382 6769 2208 6821
rect 2260 6769 5962 6821
rect 6014 6769 6140 6821
rect 0 6763 6140 6769
rect 0 4667 6140 4673
rect 0 4615 3086 4667
rect 3138 4615 3964 4667
rect 4016 4615 5602 4667
rect 5654 4615 6140 4667
rect 0 4609 6140 4615
rect 0 4567 6140 4573
rect 0 4515 3525 4567
rect 3577 4515 5722 4567
rect 5774 4515 6140 4567
rect 0 4509 6140 4515
rect 0 4467 6140 4473
rect 0 4415 1769 4467
rect 1821 4415 5842 4467
rect 5894 4415 6140 4467
rect 0 4409 6140 4415
rect 0 2303 6140 2309
rect 0 2251 3525 2303
rect 3577 2251 5842 2303
rect 5894 2251 6140 2303
rect 0 2245 6140 2251
rect 0 2203 6140 2209
rect 0 2151 1769 2203
rect 1821 2151 5722 2203
rect 5774 2151 6140 2203
rect 0 2145 6140 2151
rect 0 2103 6140 2109
rect 0 2051 1330 2103
rect 1382 2051 2208 2103
rect 2260 2051 5602 2103
rect 5654 2051 6140 2103
rect 0 2045 6140 2051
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
rlabel metal1 2972 -665 3006 -631 0 AVSS
port 7 nsew
<< end >>
