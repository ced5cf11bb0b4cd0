magic
tech sky130A
magscale 1 2
timestamp 1797932680
<< checkpaint >>
rect -1554 -1763 12800 8481
<< nwell >>
rect -294 -503 11540 7221
<< mvpmos >>
rect 78 4718 878 6718
rect 956 4718 1756 6718
rect 1834 4718 2634 6718
rect 2712 4718 3512 6718
rect 3590 4718 4390 6718
rect 4468 4718 5268 6718
rect 5346 4718 6146 6718
rect 6224 4718 7024 6718
rect 7102 4718 7902 6718
rect 7980 4718 8780 6718
rect 8858 4718 9658 6718
rect 9736 4718 10536 6718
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
rect 6146 6706 6224 6718
rect 6146 4730 6168 6706
rect 6202 4730 6224 6706
rect 6146 4718 6224 4730
rect 7024 6706 7102 6718
rect 7024 4730 7046 6706
rect 7080 4730 7102 6706
rect 7024 4718 7102 4730
rect 7902 6706 7980 6718
rect 7902 4730 7924 6706
rect 7958 4730 7980 6706
rect 7902 4718 7980 4730
rect 8780 6706 8858 6718
rect 8780 4730 8802 6706
rect 8836 4730 8858 6706
rect 8780 4718 8858 4730
rect 9658 6706 9736 6718
rect 9658 4730 9680 6706
rect 9714 4730 9736 6706
rect 9658 4718 9736 4730
rect 10536 6706 10614 6718
rect 10536 4730 10558 6706
rect 10592 4730 10614 6706
rect 10536 4718 10614 4730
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
<< mvpdiffc >>
rect 22 4730 56 6706
rect 900 4730 934 6706
rect 1778 4730 1812 6706
rect 2656 4730 2690 6706
rect 3534 4730 3568 6706
rect 4412 4730 4446 6706
rect 5290 4730 5324 6706
rect 6168 4730 6202 6706
rect 7046 4730 7080 6706
rect 7924 4730 7958 6706
rect 8802 4730 8836 6706
rect 9680 4730 9714 6706
rect 10558 4730 10592 6706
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
<< mvnsubdiff >>
rect -228 7131 11474 7155
rect -228 -413 -204 7131
rect -170 7073 11416 7097
rect -170 -355 -146 7073
rect 11392 -355 11416 7073
rect -170 -379 11416 -355
rect 11450 -413 11474 7131
rect -228 -437 11474 -413
<< mvnsubdiffcont >>
rect -204 7097 11450 7131
rect -204 -379 -170 7097
rect 11416 -379 11450 7097
rect -204 -413 11450 -379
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
rect 2712 6812 3512 6828
rect 2712 6778 3095 6812
rect 3129 6778 3512 6812
rect 2712 6718 3512 6778
rect 7102 6812 7902 6828
rect 7102 6778 7485 6812
rect 7519 6778 7902 6812
rect 3590 6718 4390 6744
rect 4468 6718 5268 6744
rect 5346 6718 6146 6744
rect 6224 6718 7024 6744
rect 7102 6718 7902 6778
rect 7980 6812 8780 6828
rect 7980 6778 8363 6812
rect 8397 6778 8780 6812
rect 7980 6718 8780 6778
rect 8858 6812 9658 6828
rect 8858 6778 9241 6812
rect 9275 6778 9658 6812
rect 8858 6718 9658 6778
rect 9736 6812 10536 6828
rect 9736 6778 10119 6812
rect 10153 6778 10536 6812
rect 9736 6718 10536 6778
rect 78 4692 878 4718
rect 956 4692 1756 4718
rect 1834 4692 2634 4718
rect 2712 4692 3512 4718
rect 3590 4658 4390 4718
rect 3590 4624 3973 4658
rect 4007 4624 4390 4658
rect 3590 4608 4390 4624
rect 4468 4658 5268 4718
rect 4468 4624 4851 4658
rect 4885 4624 5268 4658
rect 4468 4608 5268 4624
rect 5346 4658 6146 4718
rect 5346 4624 5729 4658
rect 5763 4624 6146 4658
rect 5346 4608 6146 4624
rect 6224 4658 7024 4718
rect 7102 4692 7902 4718
rect 7980 4692 8780 4718
rect 8858 4692 9658 4718
rect 9736 4692 10536 4718
rect 6224 4624 6607 4658
rect 6641 4624 7024 4658
rect 6224 4608 7024 4624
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
rect 461 6778 495 6812
rect 1339 6778 1373 6812
rect 2217 6778 2251 6812
rect 3095 6778 3129 6812
rect 7485 6778 7519 6812
rect 8363 6778 8397 6812
rect 9241 6778 9275 6812
rect 10119 6778 10153 6812
rect 3973 4624 4007 4658
rect 4851 4624 4885 4658
rect 5729 4624 5763 4658
rect 6607 4624 6641 4658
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
rect -220 7131 11466 7147
rect -220 -413 -204 7131
rect -170 7081 11416 7097
rect -170 -363 -154 7081
rect 22 6812 56 6878
rect 900 6812 934 6878
rect 1778 6812 1812 6878
rect 22 6778 461 6812
rect 495 6778 1339 6812
rect 1373 6778 1812 6812
rect 2201 6778 2217 6812
rect 2251 6778 2267 6812
rect 3079 6778 3095 6812
rect 3129 6778 3145 6812
rect 22 6706 56 6778
rect 22 4714 56 4730
rect 900 6706 934 6778
rect 900 4714 934 4730
rect 1778 6706 1812 6778
rect 1778 4714 1812 4730
rect 2656 6706 2690 6722
rect 2656 4458 2690 4730
rect 3534 6706 3568 6878
rect 3534 4714 3568 4730
rect 4412 6706 4446 6722
rect 3957 4624 3973 4658
rect 4007 4624 4023 4658
rect 4412 4558 4446 4730
rect 5290 6706 5324 6878
rect 5290 4714 5324 4730
rect 6168 6706 6202 6722
rect 4835 4624 4851 4658
rect 4885 4624 4901 4658
rect 5713 4624 5729 4658
rect 5763 4624 5779 4658
rect 6168 4558 6202 4730
rect 7046 6706 7080 6878
rect 8802 6812 8836 6878
rect 9680 6812 9714 6878
rect 10558 6812 10592 6878
rect 7469 6778 7485 6812
rect 7519 6778 7535 6812
rect 8347 6778 8363 6812
rect 8397 6778 8413 6812
rect 8802 6778 9241 6812
rect 9275 6778 10119 6812
rect 10153 6778 10592 6812
rect 7046 4714 7080 4730
rect 7924 6706 7958 6722
rect 6591 4624 6607 4658
rect 6641 4624 6657 4658
rect 7924 4458 7958 4730
rect 8802 6706 8836 6778
rect 8802 4714 8836 4730
rect 9680 6706 9714 6778
rect 9680 4714 9714 4730
rect 10558 6706 10592 6778
rect 10558 4714 10592 4730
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
rect 11400 -363 11416 7081
rect -170 -379 11416 -363
rect 11450 -413 11466 7131
rect -220 -429 11466 -413
<< viali >>
rect -204 7097 11450 7131
rect -204 -379 -170 7097
rect 22 6878 56 6912
rect 900 6878 934 6912
rect 1778 6878 1812 6912
rect 3534 6878 3568 6912
rect 2217 6778 2251 6812
rect 3095 6778 3129 6812
rect 5290 6878 5324 6912
rect 3973 4624 4007 4658
rect 7046 6878 7080 6912
rect 4851 4624 4885 4658
rect 5729 4624 5763 4658
rect 4412 4524 4446 4558
rect 8802 6878 8836 6912
rect 9680 6878 9714 6912
rect 10558 6878 10592 6912
rect 7485 6778 7519 6812
rect 8363 6778 8397 6812
rect 6607 4624 6641 4658
rect 6168 4524 6202 4558
rect 2656 4424 2690 4458
rect 7924 4424 7958 4458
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
rect 11416 -379 11450 7097
rect -204 -413 11450 -379
<< metal1 >>
rect -216 7131 11462 7143
rect -216 -413 -204 7131
rect -170 7085 11416 7097
rect -170 -367 -158 7085
rect 10 6921 68 6927
rect 10 6869 13 6921
rect 65 6869 68 6921
rect 10 6863 68 6869
rect 888 6921 946 6927
rect 888 6869 891 6921
rect 943 6869 946 6921
rect 888 6863 946 6869
rect 1766 6921 1824 6927
rect 1766 6869 1769 6921
rect 1821 6869 1824 6921
rect 1766 6863 1824 6869
rect 3522 6921 3580 6927
rect 3522 6869 3525 6921
rect 3577 6869 3580 6921
rect 3522 6863 3580 6869
rect 5278 6921 5336 6927
rect 5278 6869 5281 6921
rect 5333 6869 5336 6921
rect 5278 6863 5336 6869
rect 7034 6921 7092 6927
rect 7034 6869 7037 6921
rect 7089 6869 7092 6921
rect 7034 6863 7092 6869
rect 8790 6921 8848 6927
rect 8790 6869 8793 6921
rect 8845 6869 8848 6921
rect 8790 6863 8848 6869
rect 9668 6921 9726 6927
rect 9668 6869 9671 6921
rect 9723 6869 9726 6921
rect 9668 6863 9726 6869
rect 10546 6921 10604 6927
rect 10546 6869 10549 6921
rect 10601 6869 10604 6921
rect 10546 6863 10604 6869
rect 11182 6921 11246 6927
rect 11182 6869 11188 6921
rect 11240 6869 11246 6921
rect 2205 6821 2263 6827
rect 2205 6769 2208 6821
rect 2260 6769 2263 6821
rect 2205 6763 2263 6769
rect 3083 6821 3141 6827
rect 3083 6769 3086 6821
rect 3138 6769 3141 6821
rect 3083 6763 3141 6769
rect 7473 6821 7531 6827
rect 7473 6769 7476 6821
rect 7528 6769 7531 6821
rect 7473 6763 7531 6769
rect 8351 6821 8409 6827
rect 8351 6769 8354 6821
rect 8406 6769 8409 6821
rect 8351 6763 8409 6769
rect 11062 6821 11126 6827
rect 11062 6769 11068 6821
rect 11120 6769 11126 6821
rect 3961 4667 4019 4673
rect 3961 4615 3964 4667
rect 4016 4615 4019 4667
rect 3961 4609 4019 4615
rect 4839 4667 4897 4673
rect 4839 4615 4842 4667
rect 4894 4615 4897 4667
rect 4839 4609 4897 4615
rect 5717 4667 5775 4673
rect 5717 4615 5720 4667
rect 5772 4615 5775 4667
rect 5717 4609 5775 4615
rect 6595 4667 6653 4673
rect 6595 4615 6598 4667
rect 6650 4615 6653 4667
rect 6595 4609 6653 4615
rect 10702 4667 10766 4673
rect 10702 4615 10708 4667
rect 10760 4615 10766 4667
rect 4400 4567 4458 4573
rect 4400 4515 4403 4567
rect 4455 4515 4458 4567
rect 4400 4509 4458 4515
rect 6156 4567 6214 4573
rect 6156 4515 6159 4567
rect 6211 4515 6214 4567
rect 6156 4509 6214 4515
rect 2644 4467 2702 4473
rect 2644 4415 2647 4467
rect 2699 4415 2702 4467
rect 2644 4409 2702 4415
rect 7912 4467 7970 4473
rect 7912 4415 7915 4467
rect 7967 4415 7970 4467
rect 7912 4409 7970 4415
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
rect 10702 2103 10766 4615
rect 10822 4567 10886 4573
rect 10822 4515 10828 4567
rect 10880 4515 10886 4567
rect 10822 2203 10886 4515
rect 10942 4467 11006 4473
rect 10942 4415 10948 4467
rect 11000 4415 11006 4467
rect 10942 2303 11006 4415
rect 10942 2251 10948 2303
rect 11000 2251 11006 2303
rect 10942 2245 11006 2251
rect 10822 2151 10828 2203
rect 10880 2151 10886 2203
rect 10822 2145 10886 2151
rect 10702 2051 10708 2103
rect 10760 2051 10766 2103
rect 10702 2045 10766 2051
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
rect 11062 -51 11126 6769
rect 11062 -103 11068 -51
rect 11120 -103 11126 -51
rect 11062 -109 11126 -103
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
rect 11182 -151 11246 6869
rect 11182 -203 11188 -151
rect 11240 -203 11246 -151
rect 11182 -209 11246 -203
rect 11404 -367 11416 7085
rect -170 -379 11416 -367
rect 11450 -413 11462 7131
rect -216 -425 11462 -413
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
rect 1769 6912 1821 6921
rect 1769 6878 1778 6912
rect 1778 6878 1812 6912
rect 1812 6878 1821 6912
rect 1769 6869 1821 6878
rect 3525 6912 3577 6921
rect 3525 6878 3534 6912
rect 3534 6878 3568 6912
rect 3568 6878 3577 6912
rect 3525 6869 3577 6878
rect 5281 6912 5333 6921
rect 5281 6878 5290 6912
rect 5290 6878 5324 6912
rect 5324 6878 5333 6912
rect 5281 6869 5333 6878
rect 7037 6912 7089 6921
rect 7037 6878 7046 6912
rect 7046 6878 7080 6912
rect 7080 6878 7089 6912
rect 7037 6869 7089 6878
rect 8793 6912 8845 6921
rect 8793 6878 8802 6912
rect 8802 6878 8836 6912
rect 8836 6878 8845 6912
rect 8793 6869 8845 6878
rect 9671 6912 9723 6921
rect 9671 6878 9680 6912
rect 9680 6878 9714 6912
rect 9714 6878 9723 6912
rect 9671 6869 9723 6878
rect 10549 6912 10601 6921
rect 10549 6878 10558 6912
rect 10558 6878 10592 6912
rect 10592 6878 10601 6912
rect 10549 6869 10601 6878
rect 11188 6869 11240 6921
rect 2208 6812 2260 6821
rect 2208 6778 2217 6812
rect 2217 6778 2251 6812
rect 2251 6778 2260 6812
rect 2208 6769 2260 6778
rect 3086 6812 3138 6821
rect 3086 6778 3095 6812
rect 3095 6778 3129 6812
rect 3129 6778 3138 6812
rect 3086 6769 3138 6778
rect 7476 6812 7528 6821
rect 7476 6778 7485 6812
rect 7485 6778 7519 6812
rect 7519 6778 7528 6812
rect 7476 6769 7528 6778
rect 8354 6812 8406 6821
rect 8354 6778 8363 6812
rect 8363 6778 8397 6812
rect 8397 6778 8406 6812
rect 8354 6769 8406 6778
rect 11068 6769 11120 6821
rect 3964 4658 4016 4667
rect 3964 4624 3973 4658
rect 3973 4624 4007 4658
rect 4007 4624 4016 4658
rect 3964 4615 4016 4624
rect 4842 4658 4894 4667
rect 4842 4624 4851 4658
rect 4851 4624 4885 4658
rect 4885 4624 4894 4658
rect 4842 4615 4894 4624
rect 5720 4658 5772 4667
rect 5720 4624 5729 4658
rect 5729 4624 5763 4658
rect 5763 4624 5772 4658
rect 5720 4615 5772 4624
rect 6598 4658 6650 4667
rect 6598 4624 6607 4658
rect 6607 4624 6641 4658
rect 6641 4624 6650 4658
rect 6598 4615 6650 4624
rect 10708 4615 10760 4667
rect 4403 4558 4455 4567
rect 4403 4524 4412 4558
rect 4412 4524 4446 4558
rect 4446 4524 4455 4558
rect 4403 4515 4455 4524
rect 6159 4558 6211 4567
rect 6159 4524 6168 4558
rect 6168 4524 6202 4558
rect 6202 4524 6211 4558
rect 6159 4515 6211 4524
rect 2647 4458 2699 4467
rect 2647 4424 2656 4458
rect 2656 4424 2690 4458
rect 2690 4424 2699 4458
rect 2647 4415 2699 4424
rect 7915 4458 7967 4467
rect 7915 4424 7924 4458
rect 7924 4424 7958 4458
rect 7958 4424 7967 4458
rect 7915 4415 7967 4424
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
rect 10828 4515 10880 4567
rect 10948 4415 11000 4467
rect 10948 2251 11000 2303
rect 10828 2151 10880 2203
rect 10708 2051 10760 2103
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
rect 11068 -103 11120 -51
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
rect 11188 -203 11240 -151
<< metal2 >>
rect 0 6921 11246 6927
rect 0 6869 13 6921
rect 65 6869 891 6921
rect 943 6869 1769 6921
rect 1821 6869 3525 6921
rect 3577 6869 5281 6921
rect 5333 6869 7037 6921
rect 7089 6869 8793 6921
rect 8845 6869 9671 6921
rect 9723 6869 10549 6921
rect 10601 6869 11188 6921
rect 11240 6869 11246 6921
rect 0 6863 11246 6869
rect 0 6821 11246 6827
rect 0 6769 2208 6821
rect 2260 6769 3086 6821
rect 3138 6769 7476 6821
rect 7528 6769 8354 6821
rect 8406 6769 11068 6821
rect 11120 6769 11246 6821
rect 0 6763 11246 6769
rect 0 4667 11246 4673
rect 0 4615 3964 4667
rect 4016 4615 4842 4667
rect 4894 4615 5720 4667
rect 5772 4615 6598 4667
rect 6650 4615 10708 4667
rect 10760 4615 11246 4667
rect 0 4609 11246 4615
rect 0 4567 11246 4573
rect 0 4515 4403 4567
rect 4455 4515 6159 4567
rect 6211 4515 10828 4567
rect 10880 4515 11246 4567
rect 0 4509 11246 4515
rect 0 4467 11246 4473
rect 0 4415 2647 4467
rect 2699 4415 7915 4467
rect 7967 4415 10948 4467
rect 11000 4415 11246 4467
rect 0 4409 11246 4415
rect 0 2303 11246 2309
rect 0 2251 4403 2303
rect 4455 2251 6159 2303
rect 6211 2251 10948 2303
rect 11000 2251 11246 2303
rect 0 2245 11246 2251
rect 0 2203 11246 2209
rect 0 2151 2647 2203
rect 2699 2151 7915 2203
rect 7967 2151 10828 2203
rect 10880 2151 11246 2203
rect 0 2145 11246 2151
rect 0 2103 11246 2109
rect 0 2051 2208 2103
rect 2260 2051 3086 2103
rect 3138 2051 7476 2103
rect 7528 2051 8354 2103
rect 8406 2051 10708 2103
rect 10760 2051 11246 2103
rect 0 2045 11246 2051
rect 0 -51 11246 -45
rect 0 -103 3964 -51
rect 4016 -103 4842 -51
rect 4894 -103 5720 -51
rect 5772 -103 6598 -51
rect 6650 -103 11068 -51
rect 11120 -103 11246 -51
rect 0 -109 11246 -103
rect 0 -151 11246 -145
rect 0 -203 13 -151
rect 65 -203 891 -151
rect 943 -203 1769 -151
rect 1821 -203 3525 -151
rect 3577 -203 5281 -151
rect 5333 -203 7037 -151
rect 7089 -203 8793 -151
rect 8845 -203 9671 -151
rect 9723 -203 10549 -151
rect 10601 -203 11188 -151
rect 11240 -203 11246 -151
rect 0 -209 11246 -203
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
rlabel metal1 5606 -413 5640 -379 0 B
port 6 nsew
<< end >>
