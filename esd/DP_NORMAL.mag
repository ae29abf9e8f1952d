magic
tech ihp-sg13g2
timestamp 1797781233
<< nwell >>
rect 0 0 5222 474
<< nsubdiff >>
rect 24 433 5198 450
rect 24 417 36 433
rect 52 417 70 433
rect 86 417 104 433
rect 120 417 138 433
rect 154 417 172 433
rect 188 417 206 433
rect 222 417 240 433
rect 256 417 274 433
rect 290 417 308 433
rect 324 417 342 433
rect 358 417 376 433
rect 392 417 410 433
rect 426 417 444 433
rect 460 417 478 433
rect 494 417 512 433
rect 528 417 546 433
rect 562 417 580 433
rect 596 417 614 433
rect 630 417 648 433
rect 664 417 682 433
rect 698 417 716 433
rect 732 417 750 433
rect 766 417 784 433
rect 800 417 818 433
rect 834 417 852 433
rect 868 417 886 433
rect 902 417 920 433
rect 936 417 954 433
rect 970 417 988 433
rect 1004 417 1022 433
rect 1038 417 1056 433
rect 1072 417 1090 433
rect 1106 417 1124 433
rect 1140 417 1158 433
rect 1174 417 1192 433
rect 1208 417 1226 433
rect 1242 417 1260 433
rect 1276 417 1294 433
rect 1310 417 1328 433
rect 1344 417 1362 433
rect 1378 417 1396 433
rect 1412 417 1430 433
rect 1446 417 1464 433
rect 1480 417 1498 433
rect 1514 417 1532 433
rect 1548 417 1566 433
rect 1582 417 1600 433
rect 1616 417 1634 433
rect 1650 417 1668 433
rect 1684 417 1702 433
rect 1718 417 1736 433
rect 1752 417 1770 433
rect 1786 417 1804 433
rect 1820 417 1838 433
rect 1854 417 1872 433
rect 1888 417 1906 433
rect 1922 417 1940 433
rect 1956 417 1974 433
rect 1990 417 2008 433
rect 2024 417 2042 433
rect 2058 417 2076 433
rect 2092 417 2110 433
rect 2126 417 2144 433
rect 2160 417 2178 433
rect 2194 417 2212 433
rect 2228 417 2246 433
rect 2262 417 2280 433
rect 2296 417 2314 433
rect 2330 417 2348 433
rect 2364 417 2382 433
rect 2398 417 2416 433
rect 2432 417 2450 433
rect 2466 417 2484 433
rect 2500 417 2518 433
rect 2534 417 2552 433
rect 2568 417 2586 433
rect 2602 417 2620 433
rect 2636 417 2654 433
rect 2670 417 2688 433
rect 2704 417 2722 433
rect 2738 417 2756 433
rect 2772 417 2790 433
rect 2806 417 2824 433
rect 2840 417 2858 433
rect 2874 417 2892 433
rect 2908 417 2926 433
rect 2942 417 2960 433
rect 2976 417 2994 433
rect 3010 417 3028 433
rect 3044 417 3062 433
rect 3078 417 3096 433
rect 3112 417 3130 433
rect 3146 417 3164 433
rect 3180 417 3198 433
rect 3214 417 3232 433
rect 3248 417 3266 433
rect 3282 417 3300 433
rect 3316 417 3334 433
rect 3350 417 3368 433
rect 3384 417 3402 433
rect 3418 417 3436 433
rect 3452 417 3470 433
rect 3486 417 3504 433
rect 3520 417 3538 433
rect 3554 417 3572 433
rect 3588 417 3606 433
rect 3622 417 3640 433
rect 3656 417 3674 433
rect 3690 417 3708 433
rect 3724 417 3742 433
rect 3758 417 3776 433
rect 3792 417 3810 433
rect 3826 417 3844 433
rect 3860 417 3878 433
rect 3894 417 3912 433
rect 3928 417 3946 433
rect 3962 417 3980 433
rect 3996 417 4014 433
rect 4030 417 4048 433
rect 4064 417 4082 433
rect 4098 417 4116 433
rect 4132 417 4150 433
rect 4166 417 4184 433
rect 4200 417 4218 433
rect 4234 417 4252 433
rect 4268 417 4286 433
rect 4302 417 4320 433
rect 4336 417 4354 433
rect 4370 417 4388 433
rect 4404 417 4422 433
rect 4438 417 4456 433
rect 4472 417 4490 433
rect 4506 417 4524 433
rect 4540 417 4558 433
rect 4574 417 4592 433
rect 4608 417 4626 433
rect 4642 417 4660 433
rect 4676 417 4694 433
rect 4710 417 4728 433
rect 4744 417 4762 433
rect 4778 417 4796 433
rect 4812 417 4830 433
rect 4846 417 4864 433
rect 4880 417 4898 433
rect 4914 417 4932 433
rect 4948 417 4966 433
rect 4982 417 5000 433
rect 5016 417 5034 433
rect 5050 417 5068 433
rect 5084 417 5102 433
rect 5118 417 5136 433
rect 5152 417 5170 433
rect 5186 417 5198 433
rect 24 400 5198 417
rect 24 398 74 400
rect 24 382 41 398
rect 57 382 74 398
rect 24 364 74 382
rect 24 348 41 364
rect 57 348 74 364
rect 24 330 74 348
rect 24 314 41 330
rect 57 314 74 330
rect 24 296 74 314
rect 5148 398 5198 400
rect 5148 382 5165 398
rect 5181 382 5198 398
rect 5148 364 5198 382
rect 5148 348 5165 364
rect 5181 348 5198 364
rect 5148 330 5198 348
rect 5148 314 5165 330
rect 5181 314 5198 330
rect 24 280 41 296
rect 57 280 74 296
rect 24 262 74 280
rect 24 246 41 262
rect 57 246 74 262
rect 24 228 74 246
rect 24 212 41 228
rect 57 212 74 228
rect 24 194 74 212
rect 24 178 41 194
rect 57 178 74 194
rect 24 160 74 178
rect 5148 296 5198 314
rect 5148 280 5165 296
rect 5181 280 5198 296
rect 5148 262 5198 280
rect 5148 246 5165 262
rect 5181 246 5198 262
rect 5148 228 5198 246
rect 5148 212 5165 228
rect 5181 212 5198 228
rect 5148 194 5198 212
rect 5148 178 5165 194
rect 5181 178 5198 194
rect 24 144 41 160
rect 57 144 74 160
rect 24 126 74 144
rect 24 110 41 126
rect 57 110 74 126
rect 24 92 74 110
rect 24 76 41 92
rect 57 76 74 92
rect 24 74 74 76
rect 5148 160 5198 178
rect 5148 144 5165 160
rect 5181 144 5198 160
rect 5148 126 5198 144
rect 5148 110 5165 126
rect 5181 110 5198 126
rect 5148 92 5198 110
rect 5148 76 5165 92
rect 5181 76 5198 92
rect 5148 74 5198 76
rect 24 57 5198 74
rect 24 41 36 57
rect 52 41 70 57
rect 86 41 104 57
rect 120 41 138 57
rect 154 41 172 57
rect 188 41 206 57
rect 222 41 240 57
rect 256 41 274 57
rect 290 41 308 57
rect 324 41 342 57
rect 358 41 376 57
rect 392 41 410 57
rect 426 41 444 57
rect 460 41 478 57
rect 494 41 512 57
rect 528 41 546 57
rect 562 41 580 57
rect 596 41 614 57
rect 630 41 648 57
rect 664 41 682 57
rect 698 41 716 57
rect 732 41 750 57
rect 766 41 784 57
rect 800 41 818 57
rect 834 41 852 57
rect 868 41 886 57
rect 902 41 920 57
rect 936 41 954 57
rect 970 41 988 57
rect 1004 41 1022 57
rect 1038 41 1056 57
rect 1072 41 1090 57
rect 1106 41 1124 57
rect 1140 41 1158 57
rect 1174 41 1192 57
rect 1208 41 1226 57
rect 1242 41 1260 57
rect 1276 41 1294 57
rect 1310 41 1328 57
rect 1344 41 1362 57
rect 1378 41 1396 57
rect 1412 41 1430 57
rect 1446 41 1464 57
rect 1480 41 1498 57
rect 1514 41 1532 57
rect 1548 41 1566 57
rect 1582 41 1600 57
rect 1616 41 1634 57
rect 1650 41 1668 57
rect 1684 41 1702 57
rect 1718 41 1736 57
rect 1752 41 1770 57
rect 1786 41 1804 57
rect 1820 41 1838 57
rect 1854 41 1872 57
rect 1888 41 1906 57
rect 1922 41 1940 57
rect 1956 41 1974 57
rect 1990 41 2008 57
rect 2024 41 2042 57
rect 2058 41 2076 57
rect 2092 41 2110 57
rect 2126 41 2144 57
rect 2160 41 2178 57
rect 2194 41 2212 57
rect 2228 41 2246 57
rect 2262 41 2280 57
rect 2296 41 2314 57
rect 2330 41 2348 57
rect 2364 41 2382 57
rect 2398 41 2416 57
rect 2432 41 2450 57
rect 2466 41 2484 57
rect 2500 41 2518 57
rect 2534 41 2552 57
rect 2568 41 2586 57
rect 2602 41 2620 57
rect 2636 41 2654 57
rect 2670 41 2688 57
rect 2704 41 2722 57
rect 2738 41 2756 57
rect 2772 41 2790 57
rect 2806 41 2824 57
rect 2840 41 2858 57
rect 2874 41 2892 57
rect 2908 41 2926 57
rect 2942 41 2960 57
rect 2976 41 2994 57
rect 3010 41 3028 57
rect 3044 41 3062 57
rect 3078 41 3096 57
rect 3112 41 3130 57
rect 3146 41 3164 57
rect 3180 41 3198 57
rect 3214 41 3232 57
rect 3248 41 3266 57
rect 3282 41 3300 57
rect 3316 41 3334 57
rect 3350 41 3368 57
rect 3384 41 3402 57
rect 3418 41 3436 57
rect 3452 41 3470 57
rect 3486 41 3504 57
rect 3520 41 3538 57
rect 3554 41 3572 57
rect 3588 41 3606 57
rect 3622 41 3640 57
rect 3656 41 3674 57
rect 3690 41 3708 57
rect 3724 41 3742 57
rect 3758 41 3776 57
rect 3792 41 3810 57
rect 3826 41 3844 57
rect 3860 41 3878 57
rect 3894 41 3912 57
rect 3928 41 3946 57
rect 3962 41 3980 57
rect 3996 41 4014 57
rect 4030 41 4048 57
rect 4064 41 4082 57
rect 4098 41 4116 57
rect 4132 41 4150 57
rect 4166 41 4184 57
rect 4200 41 4218 57
rect 4234 41 4252 57
rect 4268 41 4286 57
rect 4302 41 4320 57
rect 4336 41 4354 57
rect 4370 41 4388 57
rect 4404 41 4422 57
rect 4438 41 4456 57
rect 4472 41 4490 57
rect 4506 41 4524 57
rect 4540 41 4558 57
rect 4574 41 4592 57
rect 4608 41 4626 57
rect 4642 41 4660 57
rect 4676 41 4694 57
rect 4710 41 4728 57
rect 4744 41 4762 57
rect 4778 41 4796 57
rect 4812 41 4830 57
rect 4846 41 4864 57
rect 4880 41 4898 57
rect 4914 41 4932 57
rect 4948 41 4966 57
rect 4982 41 5000 57
rect 5016 41 5034 57
rect 5050 41 5068 57
rect 5084 41 5102 57
rect 5118 41 5136 57
rect 5152 41 5170 57
rect 5186 41 5198 57
rect 24 24 5198 41
<< nsubdiffcont >>
rect 36 417 52 433
rect 70 417 86 433
rect 104 417 120 433
rect 138 417 154 433
rect 172 417 188 433
rect 206 417 222 433
rect 240 417 256 433
rect 274 417 290 433
rect 308 417 324 433
rect 342 417 358 433
rect 376 417 392 433
rect 410 417 426 433
rect 444 417 460 433
rect 478 417 494 433
rect 512 417 528 433
rect 546 417 562 433
rect 580 417 596 433
rect 614 417 630 433
rect 648 417 664 433
rect 682 417 698 433
rect 716 417 732 433
rect 750 417 766 433
rect 784 417 800 433
rect 818 417 834 433
rect 852 417 868 433
rect 886 417 902 433
rect 920 417 936 433
rect 954 417 970 433
rect 988 417 1004 433
rect 1022 417 1038 433
rect 1056 417 1072 433
rect 1090 417 1106 433
rect 1124 417 1140 433
rect 1158 417 1174 433
rect 1192 417 1208 433
rect 1226 417 1242 433
rect 1260 417 1276 433
rect 1294 417 1310 433
rect 1328 417 1344 433
rect 1362 417 1378 433
rect 1396 417 1412 433
rect 1430 417 1446 433
rect 1464 417 1480 433
rect 1498 417 1514 433
rect 1532 417 1548 433
rect 1566 417 1582 433
rect 1600 417 1616 433
rect 1634 417 1650 433
rect 1668 417 1684 433
rect 1702 417 1718 433
rect 1736 417 1752 433
rect 1770 417 1786 433
rect 1804 417 1820 433
rect 1838 417 1854 433
rect 1872 417 1888 433
rect 1906 417 1922 433
rect 1940 417 1956 433
rect 1974 417 1990 433
rect 2008 417 2024 433
rect 2042 417 2058 433
rect 2076 417 2092 433
rect 2110 417 2126 433
rect 2144 417 2160 433
rect 2178 417 2194 433
rect 2212 417 2228 433
rect 2246 417 2262 433
rect 2280 417 2296 433
rect 2314 417 2330 433
rect 2348 417 2364 433
rect 2382 417 2398 433
rect 2416 417 2432 433
rect 2450 417 2466 433
rect 2484 417 2500 433
rect 2518 417 2534 433
rect 2552 417 2568 433
rect 2586 417 2602 433
rect 2620 417 2636 433
rect 2654 417 2670 433
rect 2688 417 2704 433
rect 2722 417 2738 433
rect 2756 417 2772 433
rect 2790 417 2806 433
rect 2824 417 2840 433
rect 2858 417 2874 433
rect 2892 417 2908 433
rect 2926 417 2942 433
rect 2960 417 2976 433
rect 2994 417 3010 433
rect 3028 417 3044 433
rect 3062 417 3078 433
rect 3096 417 3112 433
rect 3130 417 3146 433
rect 3164 417 3180 433
rect 3198 417 3214 433
rect 3232 417 3248 433
rect 3266 417 3282 433
rect 3300 417 3316 433
rect 3334 417 3350 433
rect 3368 417 3384 433
rect 3402 417 3418 433
rect 3436 417 3452 433
rect 3470 417 3486 433
rect 3504 417 3520 433
rect 3538 417 3554 433
rect 3572 417 3588 433
rect 3606 417 3622 433
rect 3640 417 3656 433
rect 3674 417 3690 433
rect 3708 417 3724 433
rect 3742 417 3758 433
rect 3776 417 3792 433
rect 3810 417 3826 433
rect 3844 417 3860 433
rect 3878 417 3894 433
rect 3912 417 3928 433
rect 3946 417 3962 433
rect 3980 417 3996 433
rect 4014 417 4030 433
rect 4048 417 4064 433
rect 4082 417 4098 433
rect 4116 417 4132 433
rect 4150 417 4166 433
rect 4184 417 4200 433
rect 4218 417 4234 433
rect 4252 417 4268 433
rect 4286 417 4302 433
rect 4320 417 4336 433
rect 4354 417 4370 433
rect 4388 417 4404 433
rect 4422 417 4438 433
rect 4456 417 4472 433
rect 4490 417 4506 433
rect 4524 417 4540 433
rect 4558 417 4574 433
rect 4592 417 4608 433
rect 4626 417 4642 433
rect 4660 417 4676 433
rect 4694 417 4710 433
rect 4728 417 4744 433
rect 4762 417 4778 433
rect 4796 417 4812 433
rect 4830 417 4846 433
rect 4864 417 4880 433
rect 4898 417 4914 433
rect 4932 417 4948 433
rect 4966 417 4982 433
rect 5000 417 5016 433
rect 5034 417 5050 433
rect 5068 417 5084 433
rect 5102 417 5118 433
rect 5136 417 5152 433
rect 5170 417 5186 433
rect 41 382 57 398
rect 41 348 57 364
rect 41 314 57 330
rect 5165 382 5181 398
rect 5165 348 5181 364
rect 5165 314 5181 330
rect 41 280 57 296
rect 41 246 57 262
rect 41 212 57 228
rect 41 178 57 194
rect 5165 280 5181 296
rect 5165 246 5181 262
rect 5165 212 5181 228
rect 5165 178 5181 194
rect 41 144 57 160
rect 41 110 57 126
rect 41 76 57 92
rect 5165 144 5181 160
rect 5165 110 5181 126
rect 5165 76 5181 92
rect 36 41 52 57
rect 70 41 86 57
rect 104 41 120 57
rect 138 41 154 57
rect 172 41 188 57
rect 206 41 222 57
rect 240 41 256 57
rect 274 41 290 57
rect 308 41 324 57
rect 342 41 358 57
rect 376 41 392 57
rect 410 41 426 57
rect 444 41 460 57
rect 478 41 494 57
rect 512 41 528 57
rect 546 41 562 57
rect 580 41 596 57
rect 614 41 630 57
rect 648 41 664 57
rect 682 41 698 57
rect 716 41 732 57
rect 750 41 766 57
rect 784 41 800 57
rect 818 41 834 57
rect 852 41 868 57
rect 886 41 902 57
rect 920 41 936 57
rect 954 41 970 57
rect 988 41 1004 57
rect 1022 41 1038 57
rect 1056 41 1072 57
rect 1090 41 1106 57
rect 1124 41 1140 57
rect 1158 41 1174 57
rect 1192 41 1208 57
rect 1226 41 1242 57
rect 1260 41 1276 57
rect 1294 41 1310 57
rect 1328 41 1344 57
rect 1362 41 1378 57
rect 1396 41 1412 57
rect 1430 41 1446 57
rect 1464 41 1480 57
rect 1498 41 1514 57
rect 1532 41 1548 57
rect 1566 41 1582 57
rect 1600 41 1616 57
rect 1634 41 1650 57
rect 1668 41 1684 57
rect 1702 41 1718 57
rect 1736 41 1752 57
rect 1770 41 1786 57
rect 1804 41 1820 57
rect 1838 41 1854 57
rect 1872 41 1888 57
rect 1906 41 1922 57
rect 1940 41 1956 57
rect 1974 41 1990 57
rect 2008 41 2024 57
rect 2042 41 2058 57
rect 2076 41 2092 57
rect 2110 41 2126 57
rect 2144 41 2160 57
rect 2178 41 2194 57
rect 2212 41 2228 57
rect 2246 41 2262 57
rect 2280 41 2296 57
rect 2314 41 2330 57
rect 2348 41 2364 57
rect 2382 41 2398 57
rect 2416 41 2432 57
rect 2450 41 2466 57
rect 2484 41 2500 57
rect 2518 41 2534 57
rect 2552 41 2568 57
rect 2586 41 2602 57
rect 2620 41 2636 57
rect 2654 41 2670 57
rect 2688 41 2704 57
rect 2722 41 2738 57
rect 2756 41 2772 57
rect 2790 41 2806 57
rect 2824 41 2840 57
rect 2858 41 2874 57
rect 2892 41 2908 57
rect 2926 41 2942 57
rect 2960 41 2976 57
rect 2994 41 3010 57
rect 3028 41 3044 57
rect 3062 41 3078 57
rect 3096 41 3112 57
rect 3130 41 3146 57
rect 3164 41 3180 57
rect 3198 41 3214 57
rect 3232 41 3248 57
rect 3266 41 3282 57
rect 3300 41 3316 57
rect 3334 41 3350 57
rect 3368 41 3384 57
rect 3402 41 3418 57
rect 3436 41 3452 57
rect 3470 41 3486 57
rect 3504 41 3520 57
rect 3538 41 3554 57
rect 3572 41 3588 57
rect 3606 41 3622 57
rect 3640 41 3656 57
rect 3674 41 3690 57
rect 3708 41 3724 57
rect 3742 41 3758 57
rect 3776 41 3792 57
rect 3810 41 3826 57
rect 3844 41 3860 57
rect 3878 41 3894 57
rect 3912 41 3928 57
rect 3946 41 3962 57
rect 3980 41 3996 57
rect 4014 41 4030 57
rect 4048 41 4064 57
rect 4082 41 4098 57
rect 4116 41 4132 57
rect 4150 41 4166 57
rect 4184 41 4200 57
rect 4218 41 4234 57
rect 4252 41 4268 57
rect 4286 41 4302 57
rect 4320 41 4336 57
rect 4354 41 4370 57
rect 4388 41 4404 57
rect 4422 41 4438 57
rect 4456 41 4472 57
rect 4490 41 4506 57
rect 4524 41 4540 57
rect 4558 41 4574 57
rect 4592 41 4608 57
rect 4626 41 4642 57
rect 4660 41 4676 57
rect 4694 41 4710 57
rect 4728 41 4744 57
rect 4762 41 4778 57
rect 4796 41 4812 57
rect 4830 41 4846 57
rect 4864 41 4880 57
rect 4898 41 4914 57
rect 4932 41 4948 57
rect 4966 41 4982 57
rect 5000 41 5016 57
rect 5034 41 5050 57
rect 5068 41 5084 57
rect 5102 41 5118 57
rect 5136 41 5152 57
rect 5170 41 5186 57
<< pdiode >>
rect 174 245 5048 300
rect 174 229 189 245
rect 205 229 223 245
rect 239 229 257 245
rect 273 229 291 245
rect 307 229 325 245
rect 341 229 359 245
rect 375 229 393 245
rect 409 229 427 245
rect 443 229 461 245
rect 477 229 495 245
rect 511 229 529 245
rect 545 229 563 245
rect 579 229 597 245
rect 613 229 631 245
rect 647 229 665 245
rect 681 229 699 245
rect 715 229 733 245
rect 749 229 767 245
rect 783 229 801 245
rect 817 229 835 245
rect 851 229 869 245
rect 885 229 903 245
rect 919 229 937 245
rect 953 229 971 245
rect 987 229 1005 245
rect 1021 229 1039 245
rect 1055 229 1073 245
rect 1089 229 1107 245
rect 1123 229 1141 245
rect 1157 229 1175 245
rect 1191 229 1209 245
rect 1225 229 1243 245
rect 1259 229 1277 245
rect 1293 229 1311 245
rect 1327 229 1345 245
rect 1361 229 1379 245
rect 1395 229 1413 245
rect 1429 229 1447 245
rect 1463 229 1481 245
rect 1497 229 1515 245
rect 1531 229 1549 245
rect 1565 229 1583 245
rect 1599 229 1617 245
rect 1633 229 1651 245
rect 1667 229 1685 245
rect 1701 229 1719 245
rect 1735 229 1753 245
rect 1769 229 1787 245
rect 1803 229 1821 245
rect 1837 229 1855 245
rect 1871 229 1889 245
rect 1905 229 1923 245
rect 1939 229 1957 245
rect 1973 229 1991 245
rect 2007 229 2025 245
rect 2041 229 2059 245
rect 2075 229 2093 245
rect 2109 229 2127 245
rect 2143 229 2161 245
rect 2177 229 2195 245
rect 2211 229 2229 245
rect 2245 229 2263 245
rect 2279 229 2297 245
rect 2313 229 2331 245
rect 2347 229 2365 245
rect 2381 229 2399 245
rect 2415 229 2433 245
rect 2449 229 2467 245
rect 2483 229 2501 245
rect 2517 229 2535 245
rect 2551 229 2569 245
rect 2585 229 2603 245
rect 2619 229 2637 245
rect 2653 229 2671 245
rect 2687 229 2705 245
rect 2721 229 2739 245
rect 2755 229 2773 245
rect 2789 229 2807 245
rect 2823 229 2841 245
rect 2857 229 2875 245
rect 2891 229 2909 245
rect 2925 229 2943 245
rect 2959 229 2977 245
rect 2993 229 3011 245
rect 3027 229 3045 245
rect 3061 229 3079 245
rect 3095 229 3113 245
rect 3129 229 3147 245
rect 3163 229 3181 245
rect 3197 229 3215 245
rect 3231 229 3249 245
rect 3265 229 3283 245
rect 3299 229 3317 245
rect 3333 229 3351 245
rect 3367 229 3385 245
rect 3401 229 3419 245
rect 3435 229 3453 245
rect 3469 229 3487 245
rect 3503 229 3521 245
rect 3537 229 3555 245
rect 3571 229 3589 245
rect 3605 229 3623 245
rect 3639 229 3657 245
rect 3673 229 3691 245
rect 3707 229 3725 245
rect 3741 229 3759 245
rect 3775 229 3793 245
rect 3809 229 3827 245
rect 3843 229 3861 245
rect 3877 229 3895 245
rect 3911 229 3929 245
rect 3945 229 3963 245
rect 3979 229 3997 245
rect 4013 229 4031 245
rect 4047 229 4065 245
rect 4081 229 4099 245
rect 4115 229 4133 245
rect 4149 229 4167 245
rect 4183 229 4201 245
rect 4217 229 4235 245
rect 4251 229 4269 245
rect 4285 229 4303 245
rect 4319 229 4337 245
rect 4353 229 4371 245
rect 4387 229 4405 245
rect 4421 229 4439 245
rect 4455 229 4473 245
rect 4489 229 4507 245
rect 4523 229 4541 245
rect 4557 229 4575 245
rect 4591 229 4609 245
rect 4625 229 4643 245
rect 4659 229 4677 245
rect 4693 229 4711 245
rect 4727 229 4745 245
rect 4761 229 4779 245
rect 4795 229 4813 245
rect 4829 229 4847 245
rect 4863 229 4881 245
rect 4897 229 4915 245
rect 4931 229 4949 245
rect 4965 229 4983 245
rect 4999 229 5017 245
rect 5033 229 5048 245
rect 174 174 5048 229
<< pdiodecont >>
rect 189 229 205 245
rect 223 229 239 245
rect 257 229 273 245
rect 291 229 307 245
rect 325 229 341 245
rect 359 229 375 245
rect 393 229 409 245
rect 427 229 443 245
rect 461 229 477 245
rect 495 229 511 245
rect 529 229 545 245
rect 563 229 579 245
rect 597 229 613 245
rect 631 229 647 245
rect 665 229 681 245
rect 699 229 715 245
rect 733 229 749 245
rect 767 229 783 245
rect 801 229 817 245
rect 835 229 851 245
rect 869 229 885 245
rect 903 229 919 245
rect 937 229 953 245
rect 971 229 987 245
rect 1005 229 1021 245
rect 1039 229 1055 245
rect 1073 229 1089 245
rect 1107 229 1123 245
rect 1141 229 1157 245
rect 1175 229 1191 245
rect 1209 229 1225 245
rect 1243 229 1259 245
rect 1277 229 1293 245
rect 1311 229 1327 245
rect 1345 229 1361 245
rect 1379 229 1395 245
rect 1413 229 1429 245
rect 1447 229 1463 245
rect 1481 229 1497 245
rect 1515 229 1531 245
rect 1549 229 1565 245
rect 1583 229 1599 245
rect 1617 229 1633 245
rect 1651 229 1667 245
rect 1685 229 1701 245
rect 1719 229 1735 245
rect 1753 229 1769 245
rect 1787 229 1803 245
rect 1821 229 1837 245
rect 1855 229 1871 245
rect 1889 229 1905 245
rect 1923 229 1939 245
rect 1957 229 1973 245
rect 1991 229 2007 245
rect 2025 229 2041 245
rect 2059 229 2075 245
rect 2093 229 2109 245
rect 2127 229 2143 245
rect 2161 229 2177 245
rect 2195 229 2211 245
rect 2229 229 2245 245
rect 2263 229 2279 245
rect 2297 229 2313 245
rect 2331 229 2347 245
rect 2365 229 2381 245
rect 2399 229 2415 245
rect 2433 229 2449 245
rect 2467 229 2483 245
rect 2501 229 2517 245
rect 2535 229 2551 245
rect 2569 229 2585 245
rect 2603 229 2619 245
rect 2637 229 2653 245
rect 2671 229 2687 245
rect 2705 229 2721 245
rect 2739 229 2755 245
rect 2773 229 2789 245
rect 2807 229 2823 245
rect 2841 229 2857 245
rect 2875 229 2891 245
rect 2909 229 2925 245
rect 2943 229 2959 245
rect 2977 229 2993 245
rect 3011 229 3027 245
rect 3045 229 3061 245
rect 3079 229 3095 245
rect 3113 229 3129 245
rect 3147 229 3163 245
rect 3181 229 3197 245
rect 3215 229 3231 245
rect 3249 229 3265 245
rect 3283 229 3299 245
rect 3317 229 3333 245
rect 3351 229 3367 245
rect 3385 229 3401 245
rect 3419 229 3435 245
rect 3453 229 3469 245
rect 3487 229 3503 245
rect 3521 229 3537 245
rect 3555 229 3571 245
rect 3589 229 3605 245
rect 3623 229 3639 245
rect 3657 229 3673 245
rect 3691 229 3707 245
rect 3725 229 3741 245
rect 3759 229 3775 245
rect 3793 229 3809 245
rect 3827 229 3843 245
rect 3861 229 3877 245
rect 3895 229 3911 245
rect 3929 229 3945 245
rect 3963 229 3979 245
rect 3997 229 4013 245
rect 4031 229 4047 245
rect 4065 229 4081 245
rect 4099 229 4115 245
rect 4133 229 4149 245
rect 4167 229 4183 245
rect 4201 229 4217 245
rect 4235 229 4251 245
rect 4269 229 4285 245
rect 4303 229 4319 245
rect 4337 229 4353 245
rect 4371 229 4387 245
rect 4405 229 4421 245
rect 4439 229 4455 245
rect 4473 229 4489 245
rect 4507 229 4523 245
rect 4541 229 4557 245
rect 4575 229 4591 245
rect 4609 229 4625 245
rect 4643 229 4659 245
rect 4677 229 4693 245
rect 4711 229 4727 245
rect 4745 229 4761 245
rect 4779 229 4795 245
rect 4813 229 4829 245
rect 4847 229 4863 245
rect 4881 229 4897 245
rect 4915 229 4931 245
rect 4949 229 4965 245
rect 4983 229 4999 245
rect 5017 229 5033 245
<< metal1 >>
rect 24 433 5198 450
rect 24 417 36 433
rect 52 417 70 433
rect 86 417 104 433
rect 120 417 138 433
rect 154 417 172 433
rect 188 417 206 433
rect 222 417 240 433
rect 256 417 274 433
rect 290 417 308 433
rect 324 417 342 433
rect 358 417 376 433
rect 392 417 410 433
rect 426 417 444 433
rect 460 417 478 433
rect 494 417 512 433
rect 528 417 546 433
rect 562 417 580 433
rect 596 417 614 433
rect 630 417 648 433
rect 664 417 682 433
rect 698 417 716 433
rect 732 417 750 433
rect 766 417 784 433
rect 800 417 818 433
rect 834 417 852 433
rect 868 417 886 433
rect 902 417 920 433
rect 936 417 954 433
rect 970 417 988 433
rect 1004 417 1022 433
rect 1038 417 1056 433
rect 1072 417 1090 433
rect 1106 417 1124 433
rect 1140 417 1158 433
rect 1174 417 1192 433
rect 1208 417 1226 433
rect 1242 417 1260 433
rect 1276 417 1294 433
rect 1310 417 1328 433
rect 1344 417 1362 433
rect 1378 417 1396 433
rect 1412 417 1430 433
rect 1446 417 1464 433
rect 1480 417 1498 433
rect 1514 417 1532 433
rect 1548 417 1566 433
rect 1582 417 1600 433
rect 1616 417 1634 433
rect 1650 417 1668 433
rect 1684 417 1702 433
rect 1718 417 1736 433
rect 1752 417 1770 433
rect 1786 417 1804 433
rect 1820 417 1838 433
rect 1854 417 1872 433
rect 1888 417 1906 433
rect 1922 417 1940 433
rect 1956 417 1974 433
rect 1990 417 2008 433
rect 2024 417 2042 433
rect 2058 417 2076 433
rect 2092 417 2110 433
rect 2126 417 2144 433
rect 2160 417 2178 433
rect 2194 417 2212 433
rect 2228 417 2246 433
rect 2262 417 2280 433
rect 2296 417 2314 433
rect 2330 417 2348 433
rect 2364 417 2382 433
rect 2398 417 2416 433
rect 2432 417 2450 433
rect 2466 417 2484 433
rect 2500 417 2518 433
rect 2534 417 2552 433
rect 2568 417 2586 433
rect 2602 417 2620 433
rect 2636 417 2654 433
rect 2670 417 2688 433
rect 2704 417 2722 433
rect 2738 417 2756 433
rect 2772 417 2790 433
rect 2806 417 2824 433
rect 2840 417 2858 433
rect 2874 417 2892 433
rect 2908 417 2926 433
rect 2942 417 2960 433
rect 2976 417 2994 433
rect 3010 417 3028 433
rect 3044 417 3062 433
rect 3078 417 3096 433
rect 3112 417 3130 433
rect 3146 417 3164 433
rect 3180 417 3198 433
rect 3214 417 3232 433
rect 3248 417 3266 433
rect 3282 417 3300 433
rect 3316 417 3334 433
rect 3350 417 3368 433
rect 3384 417 3402 433
rect 3418 417 3436 433
rect 3452 417 3470 433
rect 3486 417 3504 433
rect 3520 417 3538 433
rect 3554 417 3572 433
rect 3588 417 3606 433
rect 3622 417 3640 433
rect 3656 417 3674 433
rect 3690 417 3708 433
rect 3724 417 3742 433
rect 3758 417 3776 433
rect 3792 417 3810 433
rect 3826 417 3844 433
rect 3860 417 3878 433
rect 3894 417 3912 433
rect 3928 417 3946 433
rect 3962 417 3980 433
rect 3996 417 4014 433
rect 4030 417 4048 433
rect 4064 417 4082 433
rect 4098 417 4116 433
rect 4132 417 4150 433
rect 4166 417 4184 433
rect 4200 417 4218 433
rect 4234 417 4252 433
rect 4268 417 4286 433
rect 4302 417 4320 433
rect 4336 417 4354 433
rect 4370 417 4388 433
rect 4404 417 4422 433
rect 4438 417 4456 433
rect 4472 417 4490 433
rect 4506 417 4524 433
rect 4540 417 4558 433
rect 4574 417 4592 433
rect 4608 417 4626 433
rect 4642 417 4660 433
rect 4676 417 4694 433
rect 4710 417 4728 433
rect 4744 417 4762 433
rect 4778 417 4796 433
rect 4812 417 4830 433
rect 4846 417 4864 433
rect 4880 417 4898 433
rect 4914 417 4932 433
rect 4948 417 4966 433
rect 4982 417 5000 433
rect 5016 417 5034 433
rect 5050 417 5068 433
rect 5084 417 5102 433
rect 5118 417 5136 433
rect 5152 417 5170 433
rect 5186 417 5198 433
rect 24 400 5198 417
rect 24 398 74 400
rect 24 382 41 398
rect 57 382 74 398
rect 24 364 74 382
rect 24 348 41 364
rect 57 348 74 364
rect 24 330 74 348
rect 24 314 41 330
rect 57 314 74 330
rect 24 296 74 314
rect 24 280 41 296
rect 57 280 74 296
rect 24 262 74 280
rect 24 246 41 262
rect 57 246 74 262
rect 5148 398 5198 400
rect 5148 382 5165 398
rect 5181 382 5198 398
rect 5148 364 5198 382
rect 5148 348 5165 364
rect 5181 348 5198 364
rect 5148 330 5198 348
rect 5148 314 5165 330
rect 5181 314 5198 330
rect 5148 296 5198 314
rect 5148 280 5165 296
rect 5181 280 5198 296
rect 5148 262 5198 280
rect 24 228 74 246
rect 24 212 41 228
rect 57 212 74 228
rect 184 245 5038 250
rect 184 229 189 245
rect 205 229 223 245
rect 239 229 257 245
rect 273 229 291 245
rect 307 229 325 245
rect 341 229 359 245
rect 375 229 393 245
rect 409 229 427 245
rect 443 229 461 245
rect 477 229 495 245
rect 511 229 529 245
rect 545 229 563 245
rect 579 229 597 245
rect 613 229 631 245
rect 647 229 665 245
rect 681 229 699 245
rect 715 229 733 245
rect 749 229 767 245
rect 783 229 801 245
rect 817 229 835 245
rect 851 229 869 245
rect 885 229 903 245
rect 919 229 937 245
rect 953 229 971 245
rect 987 229 1005 245
rect 1021 229 1039 245
rect 1055 229 1073 245
rect 1089 229 1107 245
rect 1123 229 1141 245
rect 1157 229 1175 245
rect 1191 229 1209 245
rect 1225 229 1243 245
rect 1259 229 1277 245
rect 1293 229 1311 245
rect 1327 229 1345 245
rect 1361 229 1379 245
rect 1395 229 1413 245
rect 1429 229 1447 245
rect 1463 229 1481 245
rect 1497 229 1515 245
rect 1531 229 1549 245
rect 1565 229 1583 245
rect 1599 229 1617 245
rect 1633 229 1651 245
rect 1667 229 1685 245
rect 1701 229 1719 245
rect 1735 229 1753 245
rect 1769 229 1787 245
rect 1803 229 1821 245
rect 1837 229 1855 245
rect 1871 229 1889 245
rect 1905 229 1923 245
rect 1939 229 1957 245
rect 1973 229 1991 245
rect 2007 229 2025 245
rect 2041 229 2059 245
rect 2075 229 2093 245
rect 2109 229 2127 245
rect 2143 229 2161 245
rect 2177 229 2195 245
rect 2211 229 2229 245
rect 2245 229 2263 245
rect 2279 229 2297 245
rect 2313 229 2331 245
rect 2347 229 2365 245
rect 2381 229 2399 245
rect 2415 229 2433 245
rect 2449 229 2467 245
rect 2483 229 2501 245
rect 2517 229 2535 245
rect 2551 229 2569 245
rect 2585 229 2603 245
rect 2619 229 2637 245
rect 2653 229 2671 245
rect 2687 229 2705 245
rect 2721 229 2739 245
rect 2755 229 2773 245
rect 2789 229 2807 245
rect 2823 229 2841 245
rect 2857 229 2875 245
rect 2891 229 2909 245
rect 2925 229 2943 245
rect 2959 229 2977 245
rect 2993 229 3011 245
rect 3027 229 3045 245
rect 3061 229 3079 245
rect 3095 229 3113 245
rect 3129 229 3147 245
rect 3163 229 3181 245
rect 3197 229 3215 245
rect 3231 229 3249 245
rect 3265 229 3283 245
rect 3299 229 3317 245
rect 3333 229 3351 245
rect 3367 229 3385 245
rect 3401 229 3419 245
rect 3435 229 3453 245
rect 3469 229 3487 245
rect 3503 229 3521 245
rect 3537 229 3555 245
rect 3571 229 3589 245
rect 3605 229 3623 245
rect 3639 229 3657 245
rect 3673 229 3691 245
rect 3707 229 3725 245
rect 3741 229 3759 245
rect 3775 229 3793 245
rect 3809 229 3827 245
rect 3843 229 3861 245
rect 3877 229 3895 245
rect 3911 229 3929 245
rect 3945 229 3963 245
rect 3979 229 3997 245
rect 4013 229 4031 245
rect 4047 229 4065 245
rect 4081 229 4099 245
rect 4115 229 4133 245
rect 4149 229 4167 245
rect 4183 229 4201 245
rect 4217 229 4235 245
rect 4251 229 4269 245
rect 4285 229 4303 245
rect 4319 229 4337 245
rect 4353 229 4371 245
rect 4387 229 4405 245
rect 4421 229 4439 245
rect 4455 229 4473 245
rect 4489 229 4507 245
rect 4523 229 4541 245
rect 4557 229 4575 245
rect 4591 229 4609 245
rect 4625 229 4643 245
rect 4659 229 4677 245
rect 4693 229 4711 245
rect 4727 229 4745 245
rect 4761 229 4779 245
rect 4795 229 4813 245
rect 4829 229 4847 245
rect 4863 229 4881 245
rect 4897 229 4915 245
rect 4931 229 4949 245
rect 4965 229 4983 245
rect 4999 229 5017 245
rect 5033 229 5038 245
rect 184 224 5038 229
rect 5148 246 5165 262
rect 5181 246 5198 262
rect 5148 228 5198 246
rect 24 194 74 212
rect 24 178 41 194
rect 57 178 74 194
rect 24 160 74 178
rect 24 144 41 160
rect 57 144 74 160
rect 24 126 74 144
rect 24 110 41 126
rect 57 110 74 126
rect 24 92 74 110
rect 24 76 41 92
rect 57 76 74 92
rect 24 74 74 76
rect 5148 212 5165 228
rect 5181 212 5198 228
rect 5148 194 5198 212
rect 5148 178 5165 194
rect 5181 178 5198 194
rect 5148 160 5198 178
rect 5148 144 5165 160
rect 5181 144 5198 160
rect 5148 126 5198 144
rect 5148 110 5165 126
rect 5181 110 5198 126
rect 5148 92 5198 110
rect 5148 76 5165 92
rect 5181 76 5198 92
rect 5148 74 5198 76
rect 24 57 5198 74
rect 24 41 36 57
rect 52 41 70 57
rect 86 41 104 57
rect 120 41 138 57
rect 154 41 172 57
rect 188 41 206 57
rect 222 41 240 57
rect 256 41 274 57
rect 290 41 308 57
rect 324 41 342 57
rect 358 41 376 57
rect 392 41 410 57
rect 426 41 444 57
rect 460 41 478 57
rect 494 41 512 57
rect 528 41 546 57
rect 562 41 580 57
rect 596 41 614 57
rect 630 41 648 57
rect 664 41 682 57
rect 698 41 716 57
rect 732 41 750 57
rect 766 41 784 57
rect 800 41 818 57
rect 834 41 852 57
rect 868 41 886 57
rect 902 41 920 57
rect 936 41 954 57
rect 970 41 988 57
rect 1004 41 1022 57
rect 1038 41 1056 57
rect 1072 41 1090 57
rect 1106 41 1124 57
rect 1140 41 1158 57
rect 1174 41 1192 57
rect 1208 41 1226 57
rect 1242 41 1260 57
rect 1276 41 1294 57
rect 1310 41 1328 57
rect 1344 41 1362 57
rect 1378 41 1396 57
rect 1412 41 1430 57
rect 1446 41 1464 57
rect 1480 41 1498 57
rect 1514 41 1532 57
rect 1548 41 1566 57
rect 1582 41 1600 57
rect 1616 41 1634 57
rect 1650 41 1668 57
rect 1684 41 1702 57
rect 1718 41 1736 57
rect 1752 41 1770 57
rect 1786 41 1804 57
rect 1820 41 1838 57
rect 1854 41 1872 57
rect 1888 41 1906 57
rect 1922 41 1940 57
rect 1956 41 1974 57
rect 1990 41 2008 57
rect 2024 41 2042 57
rect 2058 41 2076 57
rect 2092 41 2110 57
rect 2126 41 2144 57
rect 2160 41 2178 57
rect 2194 41 2212 57
rect 2228 41 2246 57
rect 2262 41 2280 57
rect 2296 41 2314 57
rect 2330 41 2348 57
rect 2364 41 2382 57
rect 2398 41 2416 57
rect 2432 41 2450 57
rect 2466 41 2484 57
rect 2500 41 2518 57
rect 2534 41 2552 57
rect 2568 41 2586 57
rect 2602 41 2620 57
rect 2636 41 2654 57
rect 2670 41 2688 57
rect 2704 41 2722 57
rect 2738 41 2756 57
rect 2772 41 2790 57
rect 2806 41 2824 57
rect 2840 41 2858 57
rect 2874 41 2892 57
rect 2908 41 2926 57
rect 2942 41 2960 57
rect 2976 41 2994 57
rect 3010 41 3028 57
rect 3044 41 3062 57
rect 3078 41 3096 57
rect 3112 41 3130 57
rect 3146 41 3164 57
rect 3180 41 3198 57
rect 3214 41 3232 57
rect 3248 41 3266 57
rect 3282 41 3300 57
rect 3316 41 3334 57
rect 3350 41 3368 57
rect 3384 41 3402 57
rect 3418 41 3436 57
rect 3452 41 3470 57
rect 3486 41 3504 57
rect 3520 41 3538 57
rect 3554 41 3572 57
rect 3588 41 3606 57
rect 3622 41 3640 57
rect 3656 41 3674 57
rect 3690 41 3708 57
rect 3724 41 3742 57
rect 3758 41 3776 57
rect 3792 41 3810 57
rect 3826 41 3844 57
rect 3860 41 3878 57
rect 3894 41 3912 57
rect 3928 41 3946 57
rect 3962 41 3980 57
rect 3996 41 4014 57
rect 4030 41 4048 57
rect 4064 41 4082 57
rect 4098 41 4116 57
rect 4132 41 4150 57
rect 4166 41 4184 57
rect 4200 41 4218 57
rect 4234 41 4252 57
rect 4268 41 4286 57
rect 4302 41 4320 57
rect 4336 41 4354 57
rect 4370 41 4388 57
rect 4404 41 4422 57
rect 4438 41 4456 57
rect 4472 41 4490 57
rect 4506 41 4524 57
rect 4540 41 4558 57
rect 4574 41 4592 57
rect 4608 41 4626 57
rect 4642 41 4660 57
rect 4676 41 4694 57
rect 4710 41 4728 57
rect 4744 41 4762 57
rect 4778 41 4796 57
rect 4812 41 4830 57
rect 4846 41 4864 57
rect 4880 41 4898 57
rect 4914 41 4932 57
rect 4948 41 4966 57
rect 4982 41 5000 57
rect 5016 41 5034 57
rect 5050 41 5068 57
rect 5084 41 5102 57
rect 5118 41 5136 57
rect 5152 41 5170 57
rect 5186 41 5198 57
rect 24 24 5198 41
<< labels >>
flabel metal1 184 224 5038 250 0 FreeSans 80 0 0 0 A
port 1 nsew signal bidirectional
flabel metal1 24 24 5198 74 0 FreeSans 80 0 0 0 K
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 5222 474
string generated esd/draw.tcl from esd/DP_NORMAL.tcl; edit those, not this file
<< end >>
