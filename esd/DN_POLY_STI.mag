magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797781233
<< nmos >>
rect 300 578 10048 604
rect 300 300 10048 326
<< ndiff >>
rect 300 518 10048 578
rect 300 326 10048 386
<< psubdiff >>
rect 0 870 10348 904
rect 0 838 24 870
rect 56 838 92 870
rect 124 838 160 870
rect 192 838 228 870
rect 260 838 296 870
rect 328 838 364 870
rect 396 838 432 870
rect 464 838 500 870
rect 532 838 568 870
rect 600 838 636 870
rect 668 838 704 870
rect 736 838 772 870
rect 804 838 840 870
rect 872 838 908 870
rect 940 838 976 870
rect 1008 838 1044 870
rect 1076 838 1112 870
rect 1144 838 1180 870
rect 1212 838 1248 870
rect 1280 838 1316 870
rect 1348 838 1384 870
rect 1416 838 1452 870
rect 1484 838 1520 870
rect 1552 838 1588 870
rect 1620 838 1656 870
rect 1688 838 1724 870
rect 1756 838 1792 870
rect 1824 838 1860 870
rect 1892 838 1928 870
rect 1960 838 1996 870
rect 2028 838 2064 870
rect 2096 838 2132 870
rect 2164 838 2200 870
rect 2232 838 2268 870
rect 2300 838 2336 870
rect 2368 838 2404 870
rect 2436 838 2472 870
rect 2504 838 2540 870
rect 2572 838 2608 870
rect 2640 838 2676 870
rect 2708 838 2744 870
rect 2776 838 2812 870
rect 2844 838 2880 870
rect 2912 838 2948 870
rect 2980 838 3016 870
rect 3048 838 3084 870
rect 3116 838 3152 870
rect 3184 838 3220 870
rect 3252 838 3288 870
rect 3320 838 3356 870
rect 3388 838 3424 870
rect 3456 838 3492 870
rect 3524 838 3560 870
rect 3592 838 3628 870
rect 3660 838 3696 870
rect 3728 838 3764 870
rect 3796 838 3832 870
rect 3864 838 3900 870
rect 3932 838 3968 870
rect 4000 838 4036 870
rect 4068 838 4104 870
rect 4136 838 4172 870
rect 4204 838 4240 870
rect 4272 838 4308 870
rect 4340 838 4376 870
rect 4408 838 4444 870
rect 4476 838 4512 870
rect 4544 838 4580 870
rect 4612 838 4648 870
rect 4680 838 4716 870
rect 4748 838 4784 870
rect 4816 838 4852 870
rect 4884 838 4920 870
rect 4952 838 4988 870
rect 5020 838 5056 870
rect 5088 838 5124 870
rect 5156 838 5192 870
rect 5224 838 5260 870
rect 5292 838 5328 870
rect 5360 838 5396 870
rect 5428 838 5464 870
rect 5496 838 5532 870
rect 5564 838 5600 870
rect 5632 838 5668 870
rect 5700 838 5736 870
rect 5768 838 5804 870
rect 5836 838 5872 870
rect 5904 838 5940 870
rect 5972 838 6008 870
rect 6040 838 6076 870
rect 6108 838 6144 870
rect 6176 838 6212 870
rect 6244 838 6280 870
rect 6312 838 6348 870
rect 6380 838 6416 870
rect 6448 838 6484 870
rect 6516 838 6552 870
rect 6584 838 6620 870
rect 6652 838 6688 870
rect 6720 838 6756 870
rect 6788 838 6824 870
rect 6856 838 6892 870
rect 6924 838 6960 870
rect 6992 838 7028 870
rect 7060 838 7096 870
rect 7128 838 7164 870
rect 7196 838 7232 870
rect 7264 838 7300 870
rect 7332 838 7368 870
rect 7400 838 7436 870
rect 7468 838 7504 870
rect 7536 838 7572 870
rect 7604 838 7640 870
rect 7672 838 7708 870
rect 7740 838 7776 870
rect 7808 838 7844 870
rect 7876 838 7912 870
rect 7944 838 7980 870
rect 8012 838 8048 870
rect 8080 838 8116 870
rect 8148 838 8184 870
rect 8216 838 8252 870
rect 8284 838 8320 870
rect 8352 838 8388 870
rect 8420 838 8456 870
rect 8488 838 8524 870
rect 8556 838 8592 870
rect 8624 838 8660 870
rect 8692 838 8728 870
rect 8760 838 8796 870
rect 8828 838 8864 870
rect 8896 838 8932 870
rect 8964 838 9000 870
rect 9032 838 9068 870
rect 9100 838 9136 870
rect 9168 838 9204 870
rect 9236 838 9272 870
rect 9304 838 9340 870
rect 9372 838 9408 870
rect 9440 838 9476 870
rect 9508 838 9544 870
rect 9576 838 9612 870
rect 9644 838 9680 870
rect 9712 838 9748 870
rect 9780 838 9816 870
rect 9848 838 9884 870
rect 9916 838 9952 870
rect 9984 838 10020 870
rect 10052 838 10088 870
rect 10120 838 10156 870
rect 10188 838 10224 870
rect 10256 838 10292 870
rect 10324 838 10348 870
rect 0 804 10348 838
rect 0 774 100 804
rect 0 742 34 774
rect 66 742 100 774
rect 0 706 100 742
rect 0 674 34 706
rect 66 674 100 706
rect 0 638 100 674
rect 10248 774 10348 804
rect 10248 742 10282 774
rect 10314 742 10348 774
rect 10248 706 10348 742
rect 10248 674 10282 706
rect 10314 674 10348 706
rect 0 606 34 638
rect 66 606 100 638
rect 0 570 100 606
rect 10248 638 10348 674
rect 10248 606 10282 638
rect 10314 606 10348 638
rect 0 538 34 570
rect 66 538 100 570
rect 0 502 100 538
rect 0 470 34 502
rect 66 470 100 502
rect 0 434 100 470
rect 0 402 34 434
rect 66 402 100 434
rect 0 366 100 402
rect 0 334 34 366
rect 66 334 100 366
rect 0 298 100 334
rect 10248 570 10348 606
rect 10248 538 10282 570
rect 10314 538 10348 570
rect 10248 502 10348 538
rect 10248 470 10282 502
rect 10314 470 10348 502
rect 10248 434 10348 470
rect 10248 402 10282 434
rect 10314 402 10348 434
rect 10248 366 10348 402
rect 10248 334 10282 366
rect 10314 334 10348 366
rect 0 266 34 298
rect 66 266 100 298
rect 0 230 100 266
rect 10248 298 10348 334
rect 10248 266 10282 298
rect 10314 266 10348 298
rect 0 198 34 230
rect 66 198 100 230
rect 0 162 100 198
rect 0 130 34 162
rect 66 130 100 162
rect 0 100 100 130
rect 10248 230 10348 266
rect 10248 198 10282 230
rect 10314 198 10348 230
rect 10248 162 10348 198
rect 10248 130 10282 162
rect 10314 130 10348 162
rect 10248 100 10348 130
rect 0 66 10348 100
rect 0 34 24 66
rect 56 34 92 66
rect 124 34 160 66
rect 192 34 228 66
rect 260 34 296 66
rect 328 34 364 66
rect 396 34 432 66
rect 464 34 500 66
rect 532 34 568 66
rect 600 34 636 66
rect 668 34 704 66
rect 736 34 772 66
rect 804 34 840 66
rect 872 34 908 66
rect 940 34 976 66
rect 1008 34 1044 66
rect 1076 34 1112 66
rect 1144 34 1180 66
rect 1212 34 1248 66
rect 1280 34 1316 66
rect 1348 34 1384 66
rect 1416 34 1452 66
rect 1484 34 1520 66
rect 1552 34 1588 66
rect 1620 34 1656 66
rect 1688 34 1724 66
rect 1756 34 1792 66
rect 1824 34 1860 66
rect 1892 34 1928 66
rect 1960 34 1996 66
rect 2028 34 2064 66
rect 2096 34 2132 66
rect 2164 34 2200 66
rect 2232 34 2268 66
rect 2300 34 2336 66
rect 2368 34 2404 66
rect 2436 34 2472 66
rect 2504 34 2540 66
rect 2572 34 2608 66
rect 2640 34 2676 66
rect 2708 34 2744 66
rect 2776 34 2812 66
rect 2844 34 2880 66
rect 2912 34 2948 66
rect 2980 34 3016 66
rect 3048 34 3084 66
rect 3116 34 3152 66
rect 3184 34 3220 66
rect 3252 34 3288 66
rect 3320 34 3356 66
rect 3388 34 3424 66
rect 3456 34 3492 66
rect 3524 34 3560 66
rect 3592 34 3628 66
rect 3660 34 3696 66
rect 3728 34 3764 66
rect 3796 34 3832 66
rect 3864 34 3900 66
rect 3932 34 3968 66
rect 4000 34 4036 66
rect 4068 34 4104 66
rect 4136 34 4172 66
rect 4204 34 4240 66
rect 4272 34 4308 66
rect 4340 34 4376 66
rect 4408 34 4444 66
rect 4476 34 4512 66
rect 4544 34 4580 66
rect 4612 34 4648 66
rect 4680 34 4716 66
rect 4748 34 4784 66
rect 4816 34 4852 66
rect 4884 34 4920 66
rect 4952 34 4988 66
rect 5020 34 5056 66
rect 5088 34 5124 66
rect 5156 34 5192 66
rect 5224 34 5260 66
rect 5292 34 5328 66
rect 5360 34 5396 66
rect 5428 34 5464 66
rect 5496 34 5532 66
rect 5564 34 5600 66
rect 5632 34 5668 66
rect 5700 34 5736 66
rect 5768 34 5804 66
rect 5836 34 5872 66
rect 5904 34 5940 66
rect 5972 34 6008 66
rect 6040 34 6076 66
rect 6108 34 6144 66
rect 6176 34 6212 66
rect 6244 34 6280 66
rect 6312 34 6348 66
rect 6380 34 6416 66
rect 6448 34 6484 66
rect 6516 34 6552 66
rect 6584 34 6620 66
rect 6652 34 6688 66
rect 6720 34 6756 66
rect 6788 34 6824 66
rect 6856 34 6892 66
rect 6924 34 6960 66
rect 6992 34 7028 66
rect 7060 34 7096 66
rect 7128 34 7164 66
rect 7196 34 7232 66
rect 7264 34 7300 66
rect 7332 34 7368 66
rect 7400 34 7436 66
rect 7468 34 7504 66
rect 7536 34 7572 66
rect 7604 34 7640 66
rect 7672 34 7708 66
rect 7740 34 7776 66
rect 7808 34 7844 66
rect 7876 34 7912 66
rect 7944 34 7980 66
rect 8012 34 8048 66
rect 8080 34 8116 66
rect 8148 34 8184 66
rect 8216 34 8252 66
rect 8284 34 8320 66
rect 8352 34 8388 66
rect 8420 34 8456 66
rect 8488 34 8524 66
rect 8556 34 8592 66
rect 8624 34 8660 66
rect 8692 34 8728 66
rect 8760 34 8796 66
rect 8828 34 8864 66
rect 8896 34 8932 66
rect 8964 34 9000 66
rect 9032 34 9068 66
rect 9100 34 9136 66
rect 9168 34 9204 66
rect 9236 34 9272 66
rect 9304 34 9340 66
rect 9372 34 9408 66
rect 9440 34 9476 66
rect 9508 34 9544 66
rect 9576 34 9612 66
rect 9644 34 9680 66
rect 9712 34 9748 66
rect 9780 34 9816 66
rect 9848 34 9884 66
rect 9916 34 9952 66
rect 9984 34 10020 66
rect 10052 34 10088 66
rect 10120 34 10156 66
rect 10188 34 10224 66
rect 10256 34 10292 66
rect 10324 34 10348 66
rect 0 0 10348 34
<< psubdiffcont >>
rect 24 838 56 870
rect 92 838 124 870
rect 160 838 192 870
rect 228 838 260 870
rect 296 838 328 870
rect 364 838 396 870
rect 432 838 464 870
rect 500 838 532 870
rect 568 838 600 870
rect 636 838 668 870
rect 704 838 736 870
rect 772 838 804 870
rect 840 838 872 870
rect 908 838 940 870
rect 976 838 1008 870
rect 1044 838 1076 870
rect 1112 838 1144 870
rect 1180 838 1212 870
rect 1248 838 1280 870
rect 1316 838 1348 870
rect 1384 838 1416 870
rect 1452 838 1484 870
rect 1520 838 1552 870
rect 1588 838 1620 870
rect 1656 838 1688 870
rect 1724 838 1756 870
rect 1792 838 1824 870
rect 1860 838 1892 870
rect 1928 838 1960 870
rect 1996 838 2028 870
rect 2064 838 2096 870
rect 2132 838 2164 870
rect 2200 838 2232 870
rect 2268 838 2300 870
rect 2336 838 2368 870
rect 2404 838 2436 870
rect 2472 838 2504 870
rect 2540 838 2572 870
rect 2608 838 2640 870
rect 2676 838 2708 870
rect 2744 838 2776 870
rect 2812 838 2844 870
rect 2880 838 2912 870
rect 2948 838 2980 870
rect 3016 838 3048 870
rect 3084 838 3116 870
rect 3152 838 3184 870
rect 3220 838 3252 870
rect 3288 838 3320 870
rect 3356 838 3388 870
rect 3424 838 3456 870
rect 3492 838 3524 870
rect 3560 838 3592 870
rect 3628 838 3660 870
rect 3696 838 3728 870
rect 3764 838 3796 870
rect 3832 838 3864 870
rect 3900 838 3932 870
rect 3968 838 4000 870
rect 4036 838 4068 870
rect 4104 838 4136 870
rect 4172 838 4204 870
rect 4240 838 4272 870
rect 4308 838 4340 870
rect 4376 838 4408 870
rect 4444 838 4476 870
rect 4512 838 4544 870
rect 4580 838 4612 870
rect 4648 838 4680 870
rect 4716 838 4748 870
rect 4784 838 4816 870
rect 4852 838 4884 870
rect 4920 838 4952 870
rect 4988 838 5020 870
rect 5056 838 5088 870
rect 5124 838 5156 870
rect 5192 838 5224 870
rect 5260 838 5292 870
rect 5328 838 5360 870
rect 5396 838 5428 870
rect 5464 838 5496 870
rect 5532 838 5564 870
rect 5600 838 5632 870
rect 5668 838 5700 870
rect 5736 838 5768 870
rect 5804 838 5836 870
rect 5872 838 5904 870
rect 5940 838 5972 870
rect 6008 838 6040 870
rect 6076 838 6108 870
rect 6144 838 6176 870
rect 6212 838 6244 870
rect 6280 838 6312 870
rect 6348 838 6380 870
rect 6416 838 6448 870
rect 6484 838 6516 870
rect 6552 838 6584 870
rect 6620 838 6652 870
rect 6688 838 6720 870
rect 6756 838 6788 870
rect 6824 838 6856 870
rect 6892 838 6924 870
rect 6960 838 6992 870
rect 7028 838 7060 870
rect 7096 838 7128 870
rect 7164 838 7196 870
rect 7232 838 7264 870
rect 7300 838 7332 870
rect 7368 838 7400 870
rect 7436 838 7468 870
rect 7504 838 7536 870
rect 7572 838 7604 870
rect 7640 838 7672 870
rect 7708 838 7740 870
rect 7776 838 7808 870
rect 7844 838 7876 870
rect 7912 838 7944 870
rect 7980 838 8012 870
rect 8048 838 8080 870
rect 8116 838 8148 870
rect 8184 838 8216 870
rect 8252 838 8284 870
rect 8320 838 8352 870
rect 8388 838 8420 870
rect 8456 838 8488 870
rect 8524 838 8556 870
rect 8592 838 8624 870
rect 8660 838 8692 870
rect 8728 838 8760 870
rect 8796 838 8828 870
rect 8864 838 8896 870
rect 8932 838 8964 870
rect 9000 838 9032 870
rect 9068 838 9100 870
rect 9136 838 9168 870
rect 9204 838 9236 870
rect 9272 838 9304 870
rect 9340 838 9372 870
rect 9408 838 9440 870
rect 9476 838 9508 870
rect 9544 838 9576 870
rect 9612 838 9644 870
rect 9680 838 9712 870
rect 9748 838 9780 870
rect 9816 838 9848 870
rect 9884 838 9916 870
rect 9952 838 9984 870
rect 10020 838 10052 870
rect 10088 838 10120 870
rect 10156 838 10188 870
rect 10224 838 10256 870
rect 10292 838 10324 870
rect 34 742 66 774
rect 34 674 66 706
rect 10282 742 10314 774
rect 10282 674 10314 706
rect 34 606 66 638
rect 10282 606 10314 638
rect 34 538 66 570
rect 34 470 66 502
rect 34 402 66 434
rect 34 334 66 366
rect 10282 538 10314 570
rect 10282 470 10314 502
rect 10282 402 10314 434
rect 10282 334 10314 366
rect 34 266 66 298
rect 10282 266 10314 298
rect 34 198 66 230
rect 34 130 66 162
rect 10282 198 10314 230
rect 10282 130 10314 162
rect 24 34 56 66
rect 92 34 124 66
rect 160 34 192 66
rect 228 34 260 66
rect 296 34 328 66
rect 364 34 396 66
rect 432 34 464 66
rect 500 34 532 66
rect 568 34 600 66
rect 636 34 668 66
rect 704 34 736 66
rect 772 34 804 66
rect 840 34 872 66
rect 908 34 940 66
rect 976 34 1008 66
rect 1044 34 1076 66
rect 1112 34 1144 66
rect 1180 34 1212 66
rect 1248 34 1280 66
rect 1316 34 1348 66
rect 1384 34 1416 66
rect 1452 34 1484 66
rect 1520 34 1552 66
rect 1588 34 1620 66
rect 1656 34 1688 66
rect 1724 34 1756 66
rect 1792 34 1824 66
rect 1860 34 1892 66
rect 1928 34 1960 66
rect 1996 34 2028 66
rect 2064 34 2096 66
rect 2132 34 2164 66
rect 2200 34 2232 66
rect 2268 34 2300 66
rect 2336 34 2368 66
rect 2404 34 2436 66
rect 2472 34 2504 66
rect 2540 34 2572 66
rect 2608 34 2640 66
rect 2676 34 2708 66
rect 2744 34 2776 66
rect 2812 34 2844 66
rect 2880 34 2912 66
rect 2948 34 2980 66
rect 3016 34 3048 66
rect 3084 34 3116 66
rect 3152 34 3184 66
rect 3220 34 3252 66
rect 3288 34 3320 66
rect 3356 34 3388 66
rect 3424 34 3456 66
rect 3492 34 3524 66
rect 3560 34 3592 66
rect 3628 34 3660 66
rect 3696 34 3728 66
rect 3764 34 3796 66
rect 3832 34 3864 66
rect 3900 34 3932 66
rect 3968 34 4000 66
rect 4036 34 4068 66
rect 4104 34 4136 66
rect 4172 34 4204 66
rect 4240 34 4272 66
rect 4308 34 4340 66
rect 4376 34 4408 66
rect 4444 34 4476 66
rect 4512 34 4544 66
rect 4580 34 4612 66
rect 4648 34 4680 66
rect 4716 34 4748 66
rect 4784 34 4816 66
rect 4852 34 4884 66
rect 4920 34 4952 66
rect 4988 34 5020 66
rect 5056 34 5088 66
rect 5124 34 5156 66
rect 5192 34 5224 66
rect 5260 34 5292 66
rect 5328 34 5360 66
rect 5396 34 5428 66
rect 5464 34 5496 66
rect 5532 34 5564 66
rect 5600 34 5632 66
rect 5668 34 5700 66
rect 5736 34 5768 66
rect 5804 34 5836 66
rect 5872 34 5904 66
rect 5940 34 5972 66
rect 6008 34 6040 66
rect 6076 34 6108 66
rect 6144 34 6176 66
rect 6212 34 6244 66
rect 6280 34 6312 66
rect 6348 34 6380 66
rect 6416 34 6448 66
rect 6484 34 6516 66
rect 6552 34 6584 66
rect 6620 34 6652 66
rect 6688 34 6720 66
rect 6756 34 6788 66
rect 6824 34 6856 66
rect 6892 34 6924 66
rect 6960 34 6992 66
rect 7028 34 7060 66
rect 7096 34 7128 66
rect 7164 34 7196 66
rect 7232 34 7264 66
rect 7300 34 7332 66
rect 7368 34 7400 66
rect 7436 34 7468 66
rect 7504 34 7536 66
rect 7572 34 7604 66
rect 7640 34 7672 66
rect 7708 34 7740 66
rect 7776 34 7808 66
rect 7844 34 7876 66
rect 7912 34 7944 66
rect 7980 34 8012 66
rect 8048 34 8080 66
rect 8116 34 8148 66
rect 8184 34 8216 66
rect 8252 34 8284 66
rect 8320 34 8352 66
rect 8388 34 8420 66
rect 8456 34 8488 66
rect 8524 34 8556 66
rect 8592 34 8624 66
rect 8660 34 8692 66
rect 8728 34 8760 66
rect 8796 34 8828 66
rect 8864 34 8896 66
rect 8932 34 8964 66
rect 9000 34 9032 66
rect 9068 34 9100 66
rect 9136 34 9168 66
rect 9204 34 9236 66
rect 9272 34 9304 66
rect 9340 34 9372 66
rect 9408 34 9440 66
rect 9476 34 9508 66
rect 9544 34 9576 66
rect 9612 34 9644 66
rect 9680 34 9712 66
rect 9748 34 9780 66
rect 9816 34 9848 66
rect 9884 34 9916 66
rect 9952 34 9984 66
rect 10020 34 10052 66
rect 10088 34 10120 66
rect 10156 34 10188 66
rect 10224 34 10256 66
rect 10292 34 10324 66
<< poly >>
rect 200 625 10148 640
rect 200 593 214 625
rect 246 604 10148 625
rect 246 593 300 604
rect 200 578 300 593
rect 10048 578 10148 604
rect 200 311 300 326
rect 200 279 214 311
rect 246 300 300 311
rect 10048 300 10148 326
rect 246 279 10148 300
rect 200 264 10148 279
<< polycont >>
rect 214 593 246 625
rect 214 279 246 311
<< ndiode >>
rect 300 468 10048 518
rect 300 436 330 468
rect 362 436 398 468
rect 430 436 466 468
rect 498 436 534 468
rect 566 436 602 468
rect 634 436 670 468
rect 702 436 738 468
rect 770 436 806 468
rect 838 436 874 468
rect 906 436 942 468
rect 974 436 1010 468
rect 1042 436 1078 468
rect 1110 436 1146 468
rect 1178 436 1214 468
rect 1246 436 1282 468
rect 1314 436 1350 468
rect 1382 436 1418 468
rect 1450 436 1486 468
rect 1518 436 1554 468
rect 1586 436 1622 468
rect 1654 436 1690 468
rect 1722 436 1758 468
rect 1790 436 1826 468
rect 1858 436 1894 468
rect 1926 436 1962 468
rect 1994 436 2030 468
rect 2062 436 2098 468
rect 2130 436 2166 468
rect 2198 436 2234 468
rect 2266 436 2302 468
rect 2334 436 2370 468
rect 2402 436 2438 468
rect 2470 436 2506 468
rect 2538 436 2574 468
rect 2606 436 2642 468
rect 2674 436 2710 468
rect 2742 436 2778 468
rect 2810 436 2846 468
rect 2878 436 2914 468
rect 2946 436 2982 468
rect 3014 436 3050 468
rect 3082 436 3118 468
rect 3150 436 3186 468
rect 3218 436 3254 468
rect 3286 436 3322 468
rect 3354 436 3390 468
rect 3422 436 3458 468
rect 3490 436 3526 468
rect 3558 436 3594 468
rect 3626 436 3662 468
rect 3694 436 3730 468
rect 3762 436 3798 468
rect 3830 436 3866 468
rect 3898 436 3934 468
rect 3966 436 4002 468
rect 4034 436 4070 468
rect 4102 436 4138 468
rect 4170 436 4206 468
rect 4238 436 4274 468
rect 4306 436 4342 468
rect 4374 436 4410 468
rect 4442 436 4478 468
rect 4510 436 4546 468
rect 4578 436 4614 468
rect 4646 436 4682 468
rect 4714 436 4750 468
rect 4782 436 4818 468
rect 4850 436 4886 468
rect 4918 436 4954 468
rect 4986 436 5022 468
rect 5054 436 5090 468
rect 5122 436 5158 468
rect 5190 436 5226 468
rect 5258 436 5294 468
rect 5326 436 5362 468
rect 5394 436 5430 468
rect 5462 436 5498 468
rect 5530 436 5566 468
rect 5598 436 5634 468
rect 5666 436 5702 468
rect 5734 436 5770 468
rect 5802 436 5838 468
rect 5870 436 5906 468
rect 5938 436 5974 468
rect 6006 436 6042 468
rect 6074 436 6110 468
rect 6142 436 6178 468
rect 6210 436 6246 468
rect 6278 436 6314 468
rect 6346 436 6382 468
rect 6414 436 6450 468
rect 6482 436 6518 468
rect 6550 436 6586 468
rect 6618 436 6654 468
rect 6686 436 6722 468
rect 6754 436 6790 468
rect 6822 436 6858 468
rect 6890 436 6926 468
rect 6958 436 6994 468
rect 7026 436 7062 468
rect 7094 436 7130 468
rect 7162 436 7198 468
rect 7230 436 7266 468
rect 7298 436 7334 468
rect 7366 436 7402 468
rect 7434 436 7470 468
rect 7502 436 7538 468
rect 7570 436 7606 468
rect 7638 436 7674 468
rect 7706 436 7742 468
rect 7774 436 7810 468
rect 7842 436 7878 468
rect 7910 436 7946 468
rect 7978 436 8014 468
rect 8046 436 8082 468
rect 8114 436 8150 468
rect 8182 436 8218 468
rect 8250 436 8286 468
rect 8318 436 8354 468
rect 8386 436 8422 468
rect 8454 436 8490 468
rect 8522 436 8558 468
rect 8590 436 8626 468
rect 8658 436 8694 468
rect 8726 436 8762 468
rect 8794 436 8830 468
rect 8862 436 8898 468
rect 8930 436 8966 468
rect 8998 436 9034 468
rect 9066 436 9102 468
rect 9134 436 9170 468
rect 9202 436 9238 468
rect 9270 436 9306 468
rect 9338 436 9374 468
rect 9406 436 9442 468
rect 9474 436 9510 468
rect 9542 436 9578 468
rect 9610 436 9646 468
rect 9678 436 9714 468
rect 9746 436 9782 468
rect 9814 436 9850 468
rect 9882 436 9918 468
rect 9950 436 9986 468
rect 10018 436 10048 468
rect 300 386 10048 436
<< ndiodecont >>
rect 330 436 362 468
rect 398 436 430 468
rect 466 436 498 468
rect 534 436 566 468
rect 602 436 634 468
rect 670 436 702 468
rect 738 436 770 468
rect 806 436 838 468
rect 874 436 906 468
rect 942 436 974 468
rect 1010 436 1042 468
rect 1078 436 1110 468
rect 1146 436 1178 468
rect 1214 436 1246 468
rect 1282 436 1314 468
rect 1350 436 1382 468
rect 1418 436 1450 468
rect 1486 436 1518 468
rect 1554 436 1586 468
rect 1622 436 1654 468
rect 1690 436 1722 468
rect 1758 436 1790 468
rect 1826 436 1858 468
rect 1894 436 1926 468
rect 1962 436 1994 468
rect 2030 436 2062 468
rect 2098 436 2130 468
rect 2166 436 2198 468
rect 2234 436 2266 468
rect 2302 436 2334 468
rect 2370 436 2402 468
rect 2438 436 2470 468
rect 2506 436 2538 468
rect 2574 436 2606 468
rect 2642 436 2674 468
rect 2710 436 2742 468
rect 2778 436 2810 468
rect 2846 436 2878 468
rect 2914 436 2946 468
rect 2982 436 3014 468
rect 3050 436 3082 468
rect 3118 436 3150 468
rect 3186 436 3218 468
rect 3254 436 3286 468
rect 3322 436 3354 468
rect 3390 436 3422 468
rect 3458 436 3490 468
rect 3526 436 3558 468
rect 3594 436 3626 468
rect 3662 436 3694 468
rect 3730 436 3762 468
rect 3798 436 3830 468
rect 3866 436 3898 468
rect 3934 436 3966 468
rect 4002 436 4034 468
rect 4070 436 4102 468
rect 4138 436 4170 468
rect 4206 436 4238 468
rect 4274 436 4306 468
rect 4342 436 4374 468
rect 4410 436 4442 468
rect 4478 436 4510 468
rect 4546 436 4578 468
rect 4614 436 4646 468
rect 4682 436 4714 468
rect 4750 436 4782 468
rect 4818 436 4850 468
rect 4886 436 4918 468
rect 4954 436 4986 468
rect 5022 436 5054 468
rect 5090 436 5122 468
rect 5158 436 5190 468
rect 5226 436 5258 468
rect 5294 436 5326 468
rect 5362 436 5394 468
rect 5430 436 5462 468
rect 5498 436 5530 468
rect 5566 436 5598 468
rect 5634 436 5666 468
rect 5702 436 5734 468
rect 5770 436 5802 468
rect 5838 436 5870 468
rect 5906 436 5938 468
rect 5974 436 6006 468
rect 6042 436 6074 468
rect 6110 436 6142 468
rect 6178 436 6210 468
rect 6246 436 6278 468
rect 6314 436 6346 468
rect 6382 436 6414 468
rect 6450 436 6482 468
rect 6518 436 6550 468
rect 6586 436 6618 468
rect 6654 436 6686 468
rect 6722 436 6754 468
rect 6790 436 6822 468
rect 6858 436 6890 468
rect 6926 436 6958 468
rect 6994 436 7026 468
rect 7062 436 7094 468
rect 7130 436 7162 468
rect 7198 436 7230 468
rect 7266 436 7298 468
rect 7334 436 7366 468
rect 7402 436 7434 468
rect 7470 436 7502 468
rect 7538 436 7570 468
rect 7606 436 7638 468
rect 7674 436 7706 468
rect 7742 436 7774 468
rect 7810 436 7842 468
rect 7878 436 7910 468
rect 7946 436 7978 468
rect 8014 436 8046 468
rect 8082 436 8114 468
rect 8150 436 8182 468
rect 8218 436 8250 468
rect 8286 436 8318 468
rect 8354 436 8386 468
rect 8422 436 8454 468
rect 8490 436 8522 468
rect 8558 436 8590 468
rect 8626 436 8658 468
rect 8694 436 8726 468
rect 8762 436 8794 468
rect 8830 436 8862 468
rect 8898 436 8930 468
rect 8966 436 8998 468
rect 9034 436 9066 468
rect 9102 436 9134 468
rect 9170 436 9202 468
rect 9238 436 9270 468
rect 9306 436 9338 468
rect 9374 436 9406 468
rect 9442 436 9474 468
rect 9510 436 9542 468
rect 9578 436 9610 468
rect 9646 436 9678 468
rect 9714 436 9746 468
rect 9782 436 9814 468
rect 9850 436 9882 468
rect 9918 436 9950 468
rect 9986 436 10018 468
<< metal1 >>
rect 0 870 10348 904
rect 0 838 24 870
rect 56 838 92 870
rect 124 838 160 870
rect 192 838 228 870
rect 260 838 296 870
rect 328 838 364 870
rect 396 838 432 870
rect 464 838 500 870
rect 532 838 568 870
rect 600 838 636 870
rect 668 838 704 870
rect 736 838 772 870
rect 804 838 840 870
rect 872 838 908 870
rect 940 838 976 870
rect 1008 838 1044 870
rect 1076 838 1112 870
rect 1144 838 1180 870
rect 1212 838 1248 870
rect 1280 838 1316 870
rect 1348 838 1384 870
rect 1416 838 1452 870
rect 1484 838 1520 870
rect 1552 838 1588 870
rect 1620 838 1656 870
rect 1688 838 1724 870
rect 1756 838 1792 870
rect 1824 838 1860 870
rect 1892 838 1928 870
rect 1960 838 1996 870
rect 2028 838 2064 870
rect 2096 838 2132 870
rect 2164 838 2200 870
rect 2232 838 2268 870
rect 2300 838 2336 870
rect 2368 838 2404 870
rect 2436 838 2472 870
rect 2504 838 2540 870
rect 2572 838 2608 870
rect 2640 838 2676 870
rect 2708 838 2744 870
rect 2776 838 2812 870
rect 2844 838 2880 870
rect 2912 838 2948 870
rect 2980 838 3016 870
rect 3048 838 3084 870
rect 3116 838 3152 870
rect 3184 838 3220 870
rect 3252 838 3288 870
rect 3320 838 3356 870
rect 3388 838 3424 870
rect 3456 838 3492 870
rect 3524 838 3560 870
rect 3592 838 3628 870
rect 3660 838 3696 870
rect 3728 838 3764 870
rect 3796 838 3832 870
rect 3864 838 3900 870
rect 3932 838 3968 870
rect 4000 838 4036 870
rect 4068 838 4104 870
rect 4136 838 4172 870
rect 4204 838 4240 870
rect 4272 838 4308 870
rect 4340 838 4376 870
rect 4408 838 4444 870
rect 4476 838 4512 870
rect 4544 838 4580 870
rect 4612 838 4648 870
rect 4680 838 4716 870
rect 4748 838 4784 870
rect 4816 838 4852 870
rect 4884 838 4920 870
rect 4952 838 4988 870
rect 5020 838 5056 870
rect 5088 838 5124 870
rect 5156 838 5192 870
rect 5224 838 5260 870
rect 5292 838 5328 870
rect 5360 838 5396 870
rect 5428 838 5464 870
rect 5496 838 5532 870
rect 5564 838 5600 870
rect 5632 838 5668 870
rect 5700 838 5736 870
rect 5768 838 5804 870
rect 5836 838 5872 870
rect 5904 838 5940 870
rect 5972 838 6008 870
rect 6040 838 6076 870
rect 6108 838 6144 870
rect 6176 838 6212 870
rect 6244 838 6280 870
rect 6312 838 6348 870
rect 6380 838 6416 870
rect 6448 838 6484 870
rect 6516 838 6552 870
rect 6584 838 6620 870
rect 6652 838 6688 870
rect 6720 838 6756 870
rect 6788 838 6824 870
rect 6856 838 6892 870
rect 6924 838 6960 870
rect 6992 838 7028 870
rect 7060 838 7096 870
rect 7128 838 7164 870
rect 7196 838 7232 870
rect 7264 838 7300 870
rect 7332 838 7368 870
rect 7400 838 7436 870
rect 7468 838 7504 870
rect 7536 838 7572 870
rect 7604 838 7640 870
rect 7672 838 7708 870
rect 7740 838 7776 870
rect 7808 838 7844 870
rect 7876 838 7912 870
rect 7944 838 7980 870
rect 8012 838 8048 870
rect 8080 838 8116 870
rect 8148 838 8184 870
rect 8216 838 8252 870
rect 8284 838 8320 870
rect 8352 838 8388 870
rect 8420 838 8456 870
rect 8488 838 8524 870
rect 8556 838 8592 870
rect 8624 838 8660 870
rect 8692 838 8728 870
rect 8760 838 8796 870
rect 8828 838 8864 870
rect 8896 838 8932 870
rect 8964 838 9000 870
rect 9032 838 9068 870
rect 9100 838 9136 870
rect 9168 838 9204 870
rect 9236 838 9272 870
rect 9304 838 9340 870
rect 9372 838 9408 870
rect 9440 838 9476 870
rect 9508 838 9544 870
rect 9576 838 9612 870
rect 9644 838 9680 870
rect 9712 838 9748 870
rect 9780 838 9816 870
rect 9848 838 9884 870
rect 9916 838 9952 870
rect 9984 838 10020 870
rect 10052 838 10088 870
rect 10120 838 10156 870
rect 10188 838 10224 870
rect 10256 838 10292 870
rect 10324 838 10348 870
rect 0 804 10348 838
rect 0 774 100 804
rect 0 742 34 774
rect 66 742 100 774
rect 0 706 100 742
rect 0 674 34 706
rect 66 674 100 706
rect 0 638 100 674
rect 0 606 34 638
rect 66 606 100 638
rect 10248 774 10348 804
rect 10248 742 10282 774
rect 10314 742 10348 774
rect 10248 706 10348 742
rect 10248 674 10282 706
rect 10314 674 10348 706
rect 10248 638 10348 674
rect 0 570 100 606
rect 0 538 34 570
rect 66 538 100 570
rect 0 502 100 538
rect 0 470 34 502
rect 66 470 100 502
rect 0 434 100 470
rect 0 402 34 434
rect 66 402 100 434
rect 0 366 100 402
rect 0 334 34 366
rect 66 334 100 366
rect 0 298 100 334
rect 0 266 34 298
rect 66 266 100 298
rect 214 625 246 635
rect 214 311 246 593
rect 10248 606 10282 638
rect 10314 606 10348 638
rect 10248 570 10348 606
rect 10248 538 10282 570
rect 10314 538 10348 570
rect 10248 502 10348 538
rect 320 468 10028 478
rect 320 436 330 468
rect 362 436 398 468
rect 430 436 466 468
rect 498 436 534 468
rect 566 436 602 468
rect 634 436 670 468
rect 702 436 738 468
rect 770 436 806 468
rect 838 436 874 468
rect 906 436 942 468
rect 974 436 1010 468
rect 1042 436 1078 468
rect 1110 436 1146 468
rect 1178 436 1214 468
rect 1246 436 1282 468
rect 1314 436 1350 468
rect 1382 436 1418 468
rect 1450 436 1486 468
rect 1518 436 1554 468
rect 1586 436 1622 468
rect 1654 436 1690 468
rect 1722 436 1758 468
rect 1790 436 1826 468
rect 1858 436 1894 468
rect 1926 436 1962 468
rect 1994 436 2030 468
rect 2062 436 2098 468
rect 2130 436 2166 468
rect 2198 436 2234 468
rect 2266 436 2302 468
rect 2334 436 2370 468
rect 2402 436 2438 468
rect 2470 436 2506 468
rect 2538 436 2574 468
rect 2606 436 2642 468
rect 2674 436 2710 468
rect 2742 436 2778 468
rect 2810 436 2846 468
rect 2878 436 2914 468
rect 2946 436 2982 468
rect 3014 436 3050 468
rect 3082 436 3118 468
rect 3150 436 3186 468
rect 3218 436 3254 468
rect 3286 436 3322 468
rect 3354 436 3390 468
rect 3422 436 3458 468
rect 3490 436 3526 468
rect 3558 436 3594 468
rect 3626 436 3662 468
rect 3694 436 3730 468
rect 3762 436 3798 468
rect 3830 436 3866 468
rect 3898 436 3934 468
rect 3966 436 4002 468
rect 4034 436 4070 468
rect 4102 436 4138 468
rect 4170 436 4206 468
rect 4238 436 4274 468
rect 4306 436 4342 468
rect 4374 436 4410 468
rect 4442 436 4478 468
rect 4510 436 4546 468
rect 4578 436 4614 468
rect 4646 436 4682 468
rect 4714 436 4750 468
rect 4782 436 4818 468
rect 4850 436 4886 468
rect 4918 436 4954 468
rect 4986 436 5022 468
rect 5054 436 5090 468
rect 5122 436 5158 468
rect 5190 436 5226 468
rect 5258 436 5294 468
rect 5326 436 5362 468
rect 5394 436 5430 468
rect 5462 436 5498 468
rect 5530 436 5566 468
rect 5598 436 5634 468
rect 5666 436 5702 468
rect 5734 436 5770 468
rect 5802 436 5838 468
rect 5870 436 5906 468
rect 5938 436 5974 468
rect 6006 436 6042 468
rect 6074 436 6110 468
rect 6142 436 6178 468
rect 6210 436 6246 468
rect 6278 436 6314 468
rect 6346 436 6382 468
rect 6414 436 6450 468
rect 6482 436 6518 468
rect 6550 436 6586 468
rect 6618 436 6654 468
rect 6686 436 6722 468
rect 6754 436 6790 468
rect 6822 436 6858 468
rect 6890 436 6926 468
rect 6958 436 6994 468
rect 7026 436 7062 468
rect 7094 436 7130 468
rect 7162 436 7198 468
rect 7230 436 7266 468
rect 7298 436 7334 468
rect 7366 436 7402 468
rect 7434 436 7470 468
rect 7502 436 7538 468
rect 7570 436 7606 468
rect 7638 436 7674 468
rect 7706 436 7742 468
rect 7774 436 7810 468
rect 7842 436 7878 468
rect 7910 436 7946 468
rect 7978 436 8014 468
rect 8046 436 8082 468
rect 8114 436 8150 468
rect 8182 436 8218 468
rect 8250 436 8286 468
rect 8318 436 8354 468
rect 8386 436 8422 468
rect 8454 436 8490 468
rect 8522 436 8558 468
rect 8590 436 8626 468
rect 8658 436 8694 468
rect 8726 436 8762 468
rect 8794 436 8830 468
rect 8862 436 8898 468
rect 8930 436 8966 468
rect 8998 436 9034 468
rect 9066 436 9102 468
rect 9134 436 9170 468
rect 9202 436 9238 468
rect 9270 436 9306 468
rect 9338 436 9374 468
rect 9406 436 9442 468
rect 9474 436 9510 468
rect 9542 436 9578 468
rect 9610 436 9646 468
rect 9678 436 9714 468
rect 9746 436 9782 468
rect 9814 436 9850 468
rect 9882 436 9918 468
rect 9950 436 9986 468
rect 10018 436 10028 468
rect 320 426 10028 436
rect 10248 470 10282 502
rect 10314 470 10348 502
rect 10248 434 10348 470
rect 214 269 246 279
rect 10248 402 10282 434
rect 10314 402 10348 434
rect 10248 366 10348 402
rect 10248 334 10282 366
rect 10314 334 10348 366
rect 10248 298 10348 334
rect 0 230 100 266
rect 0 198 34 230
rect 66 198 100 230
rect 0 162 100 198
rect 0 130 34 162
rect 66 130 100 162
rect 0 100 100 130
rect 10248 266 10282 298
rect 10314 266 10348 298
rect 10248 230 10348 266
rect 10248 198 10282 230
rect 10314 198 10348 230
rect 10248 162 10348 198
rect 10248 130 10282 162
rect 10314 130 10348 162
rect 10248 100 10348 130
rect 0 66 10348 100
rect 0 34 24 66
rect 56 34 92 66
rect 124 34 160 66
rect 192 34 228 66
rect 260 34 296 66
rect 328 34 364 66
rect 396 34 432 66
rect 464 34 500 66
rect 532 34 568 66
rect 600 34 636 66
rect 668 34 704 66
rect 736 34 772 66
rect 804 34 840 66
rect 872 34 908 66
rect 940 34 976 66
rect 1008 34 1044 66
rect 1076 34 1112 66
rect 1144 34 1180 66
rect 1212 34 1248 66
rect 1280 34 1316 66
rect 1348 34 1384 66
rect 1416 34 1452 66
rect 1484 34 1520 66
rect 1552 34 1588 66
rect 1620 34 1656 66
rect 1688 34 1724 66
rect 1756 34 1792 66
rect 1824 34 1860 66
rect 1892 34 1928 66
rect 1960 34 1996 66
rect 2028 34 2064 66
rect 2096 34 2132 66
rect 2164 34 2200 66
rect 2232 34 2268 66
rect 2300 34 2336 66
rect 2368 34 2404 66
rect 2436 34 2472 66
rect 2504 34 2540 66
rect 2572 34 2608 66
rect 2640 34 2676 66
rect 2708 34 2744 66
rect 2776 34 2812 66
rect 2844 34 2880 66
rect 2912 34 2948 66
rect 2980 34 3016 66
rect 3048 34 3084 66
rect 3116 34 3152 66
rect 3184 34 3220 66
rect 3252 34 3288 66
rect 3320 34 3356 66
rect 3388 34 3424 66
rect 3456 34 3492 66
rect 3524 34 3560 66
rect 3592 34 3628 66
rect 3660 34 3696 66
rect 3728 34 3764 66
rect 3796 34 3832 66
rect 3864 34 3900 66
rect 3932 34 3968 66
rect 4000 34 4036 66
rect 4068 34 4104 66
rect 4136 34 4172 66
rect 4204 34 4240 66
rect 4272 34 4308 66
rect 4340 34 4376 66
rect 4408 34 4444 66
rect 4476 34 4512 66
rect 4544 34 4580 66
rect 4612 34 4648 66
rect 4680 34 4716 66
rect 4748 34 4784 66
rect 4816 34 4852 66
rect 4884 34 4920 66
rect 4952 34 4988 66
rect 5020 34 5056 66
rect 5088 34 5124 66
rect 5156 34 5192 66
rect 5224 34 5260 66
rect 5292 34 5328 66
rect 5360 34 5396 66
rect 5428 34 5464 66
rect 5496 34 5532 66
rect 5564 34 5600 66
rect 5632 34 5668 66
rect 5700 34 5736 66
rect 5768 34 5804 66
rect 5836 34 5872 66
rect 5904 34 5940 66
rect 5972 34 6008 66
rect 6040 34 6076 66
rect 6108 34 6144 66
rect 6176 34 6212 66
rect 6244 34 6280 66
rect 6312 34 6348 66
rect 6380 34 6416 66
rect 6448 34 6484 66
rect 6516 34 6552 66
rect 6584 34 6620 66
rect 6652 34 6688 66
rect 6720 34 6756 66
rect 6788 34 6824 66
rect 6856 34 6892 66
rect 6924 34 6960 66
rect 6992 34 7028 66
rect 7060 34 7096 66
rect 7128 34 7164 66
rect 7196 34 7232 66
rect 7264 34 7300 66
rect 7332 34 7368 66
rect 7400 34 7436 66
rect 7468 34 7504 66
rect 7536 34 7572 66
rect 7604 34 7640 66
rect 7672 34 7708 66
rect 7740 34 7776 66
rect 7808 34 7844 66
rect 7876 34 7912 66
rect 7944 34 7980 66
rect 8012 34 8048 66
rect 8080 34 8116 66
rect 8148 34 8184 66
rect 8216 34 8252 66
rect 8284 34 8320 66
rect 8352 34 8388 66
rect 8420 34 8456 66
rect 8488 34 8524 66
rect 8556 34 8592 66
rect 8624 34 8660 66
rect 8692 34 8728 66
rect 8760 34 8796 66
rect 8828 34 8864 66
rect 8896 34 8932 66
rect 8964 34 9000 66
rect 9032 34 9068 66
rect 9100 34 9136 66
rect 9168 34 9204 66
rect 9236 34 9272 66
rect 9304 34 9340 66
rect 9372 34 9408 66
rect 9440 34 9476 66
rect 9508 34 9544 66
rect 9576 34 9612 66
rect 9644 34 9680 66
rect 9712 34 9748 66
rect 9780 34 9816 66
rect 9848 34 9884 66
rect 9916 34 9952 66
rect 9984 34 10020 66
rect 10052 34 10088 66
rect 10120 34 10156 66
rect 10188 34 10224 66
rect 10256 34 10292 66
rect 10324 34 10348 66
rect 0 0 10348 34
<< labels >>
flabel metal1 0 0 10348 100 0 FreeSans 160 0 0 0 A
port 1 nsew signal bidirectional
flabel metal1 320 426 10028 478 0 FreeSans 160 0 0 0 K
port 2 nsew signal bidirectional
flabel metal1 214 269 246 635 0 FreeSans 160 0 0 0 G
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 10348 904
string generated esd/draw.tcl from esd/DN_POLY_STI.tcl; edit those, not this file
<< end >>
