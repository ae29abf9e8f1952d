magic
tech ihp-sg13g2
timestamp 1797781233
<< psubdiff >>
rect 0 409 5174 426
rect 0 393 12 409
rect 28 393 46 409
rect 62 393 80 409
rect 96 393 114 409
rect 130 393 148 409
rect 164 393 182 409
rect 198 393 216 409
rect 232 393 250 409
rect 266 393 284 409
rect 300 393 318 409
rect 334 393 352 409
rect 368 393 386 409
rect 402 393 420 409
rect 436 393 454 409
rect 470 393 488 409
rect 504 393 522 409
rect 538 393 556 409
rect 572 393 590 409
rect 606 393 624 409
rect 640 393 658 409
rect 674 393 692 409
rect 708 393 726 409
rect 742 393 760 409
rect 776 393 794 409
rect 810 393 828 409
rect 844 393 862 409
rect 878 393 896 409
rect 912 393 930 409
rect 946 393 964 409
rect 980 393 998 409
rect 1014 393 1032 409
rect 1048 393 1066 409
rect 1082 393 1100 409
rect 1116 393 1134 409
rect 1150 393 1168 409
rect 1184 393 1202 409
rect 1218 393 1236 409
rect 1252 393 1270 409
rect 1286 393 1304 409
rect 1320 393 1338 409
rect 1354 393 1372 409
rect 1388 393 1406 409
rect 1422 393 1440 409
rect 1456 393 1474 409
rect 1490 393 1508 409
rect 1524 393 1542 409
rect 1558 393 1576 409
rect 1592 393 1610 409
rect 1626 393 1644 409
rect 1660 393 1678 409
rect 1694 393 1712 409
rect 1728 393 1746 409
rect 1762 393 1780 409
rect 1796 393 1814 409
rect 1830 393 1848 409
rect 1864 393 1882 409
rect 1898 393 1916 409
rect 1932 393 1950 409
rect 1966 393 1984 409
rect 2000 393 2018 409
rect 2034 393 2052 409
rect 2068 393 2086 409
rect 2102 393 2120 409
rect 2136 393 2154 409
rect 2170 393 2188 409
rect 2204 393 2222 409
rect 2238 393 2256 409
rect 2272 393 2290 409
rect 2306 393 2324 409
rect 2340 393 2358 409
rect 2374 393 2392 409
rect 2408 393 2426 409
rect 2442 393 2460 409
rect 2476 393 2494 409
rect 2510 393 2528 409
rect 2544 393 2562 409
rect 2578 393 2596 409
rect 2612 393 2630 409
rect 2646 393 2664 409
rect 2680 393 2698 409
rect 2714 393 2732 409
rect 2748 393 2766 409
rect 2782 393 2800 409
rect 2816 393 2834 409
rect 2850 393 2868 409
rect 2884 393 2902 409
rect 2918 393 2936 409
rect 2952 393 2970 409
rect 2986 393 3004 409
rect 3020 393 3038 409
rect 3054 393 3072 409
rect 3088 393 3106 409
rect 3122 393 3140 409
rect 3156 393 3174 409
rect 3190 393 3208 409
rect 3224 393 3242 409
rect 3258 393 3276 409
rect 3292 393 3310 409
rect 3326 393 3344 409
rect 3360 393 3378 409
rect 3394 393 3412 409
rect 3428 393 3446 409
rect 3462 393 3480 409
rect 3496 393 3514 409
rect 3530 393 3548 409
rect 3564 393 3582 409
rect 3598 393 3616 409
rect 3632 393 3650 409
rect 3666 393 3684 409
rect 3700 393 3718 409
rect 3734 393 3752 409
rect 3768 393 3786 409
rect 3802 393 3820 409
rect 3836 393 3854 409
rect 3870 393 3888 409
rect 3904 393 3922 409
rect 3938 393 3956 409
rect 3972 393 3990 409
rect 4006 393 4024 409
rect 4040 393 4058 409
rect 4074 393 4092 409
rect 4108 393 4126 409
rect 4142 393 4160 409
rect 4176 393 4194 409
rect 4210 393 4228 409
rect 4244 393 4262 409
rect 4278 393 4296 409
rect 4312 393 4330 409
rect 4346 393 4364 409
rect 4380 393 4398 409
rect 4414 393 4432 409
rect 4448 393 4466 409
rect 4482 393 4500 409
rect 4516 393 4534 409
rect 4550 393 4568 409
rect 4584 393 4602 409
rect 4618 393 4636 409
rect 4652 393 4670 409
rect 4686 393 4704 409
rect 4720 393 4738 409
rect 4754 393 4772 409
rect 4788 393 4806 409
rect 4822 393 4840 409
rect 4856 393 4874 409
rect 4890 393 4908 409
rect 4924 393 4942 409
rect 4958 393 4976 409
rect 4992 393 5010 409
rect 5026 393 5044 409
rect 5060 393 5078 409
rect 5094 393 5112 409
rect 5128 393 5146 409
rect 5162 393 5174 409
rect 0 376 5174 393
rect 0 374 50 376
rect 0 358 17 374
rect 33 358 50 374
rect 0 340 50 358
rect 0 324 17 340
rect 33 324 50 340
rect 0 306 50 324
rect 0 290 17 306
rect 33 290 50 306
rect 0 272 50 290
rect 5124 374 5174 376
rect 5124 358 5141 374
rect 5157 358 5174 374
rect 5124 340 5174 358
rect 5124 324 5141 340
rect 5157 324 5174 340
rect 5124 306 5174 324
rect 5124 290 5141 306
rect 5157 290 5174 306
rect 0 256 17 272
rect 33 256 50 272
rect 0 238 50 256
rect 0 222 17 238
rect 33 222 50 238
rect 0 204 50 222
rect 0 188 17 204
rect 33 188 50 204
rect 0 170 50 188
rect 0 154 17 170
rect 33 154 50 170
rect 0 136 50 154
rect 5124 272 5174 290
rect 5124 256 5141 272
rect 5157 256 5174 272
rect 5124 238 5174 256
rect 5124 222 5141 238
rect 5157 222 5174 238
rect 5124 204 5174 222
rect 5124 188 5141 204
rect 5157 188 5174 204
rect 5124 170 5174 188
rect 5124 154 5141 170
rect 5157 154 5174 170
rect 0 120 17 136
rect 33 120 50 136
rect 0 102 50 120
rect 0 86 17 102
rect 33 86 50 102
rect 0 68 50 86
rect 0 52 17 68
rect 33 52 50 68
rect 0 50 50 52
rect 5124 136 5174 154
rect 5124 120 5141 136
rect 5157 120 5174 136
rect 5124 102 5174 120
rect 5124 86 5141 102
rect 5157 86 5174 102
rect 5124 68 5174 86
rect 5124 52 5141 68
rect 5157 52 5174 68
rect 5124 50 5174 52
rect 0 33 5174 50
rect 0 17 12 33
rect 28 17 46 33
rect 62 17 80 33
rect 96 17 114 33
rect 130 17 148 33
rect 164 17 182 33
rect 198 17 216 33
rect 232 17 250 33
rect 266 17 284 33
rect 300 17 318 33
rect 334 17 352 33
rect 368 17 386 33
rect 402 17 420 33
rect 436 17 454 33
rect 470 17 488 33
rect 504 17 522 33
rect 538 17 556 33
rect 572 17 590 33
rect 606 17 624 33
rect 640 17 658 33
rect 674 17 692 33
rect 708 17 726 33
rect 742 17 760 33
rect 776 17 794 33
rect 810 17 828 33
rect 844 17 862 33
rect 878 17 896 33
rect 912 17 930 33
rect 946 17 964 33
rect 980 17 998 33
rect 1014 17 1032 33
rect 1048 17 1066 33
rect 1082 17 1100 33
rect 1116 17 1134 33
rect 1150 17 1168 33
rect 1184 17 1202 33
rect 1218 17 1236 33
rect 1252 17 1270 33
rect 1286 17 1304 33
rect 1320 17 1338 33
rect 1354 17 1372 33
rect 1388 17 1406 33
rect 1422 17 1440 33
rect 1456 17 1474 33
rect 1490 17 1508 33
rect 1524 17 1542 33
rect 1558 17 1576 33
rect 1592 17 1610 33
rect 1626 17 1644 33
rect 1660 17 1678 33
rect 1694 17 1712 33
rect 1728 17 1746 33
rect 1762 17 1780 33
rect 1796 17 1814 33
rect 1830 17 1848 33
rect 1864 17 1882 33
rect 1898 17 1916 33
rect 1932 17 1950 33
rect 1966 17 1984 33
rect 2000 17 2018 33
rect 2034 17 2052 33
rect 2068 17 2086 33
rect 2102 17 2120 33
rect 2136 17 2154 33
rect 2170 17 2188 33
rect 2204 17 2222 33
rect 2238 17 2256 33
rect 2272 17 2290 33
rect 2306 17 2324 33
rect 2340 17 2358 33
rect 2374 17 2392 33
rect 2408 17 2426 33
rect 2442 17 2460 33
rect 2476 17 2494 33
rect 2510 17 2528 33
rect 2544 17 2562 33
rect 2578 17 2596 33
rect 2612 17 2630 33
rect 2646 17 2664 33
rect 2680 17 2698 33
rect 2714 17 2732 33
rect 2748 17 2766 33
rect 2782 17 2800 33
rect 2816 17 2834 33
rect 2850 17 2868 33
rect 2884 17 2902 33
rect 2918 17 2936 33
rect 2952 17 2970 33
rect 2986 17 3004 33
rect 3020 17 3038 33
rect 3054 17 3072 33
rect 3088 17 3106 33
rect 3122 17 3140 33
rect 3156 17 3174 33
rect 3190 17 3208 33
rect 3224 17 3242 33
rect 3258 17 3276 33
rect 3292 17 3310 33
rect 3326 17 3344 33
rect 3360 17 3378 33
rect 3394 17 3412 33
rect 3428 17 3446 33
rect 3462 17 3480 33
rect 3496 17 3514 33
rect 3530 17 3548 33
rect 3564 17 3582 33
rect 3598 17 3616 33
rect 3632 17 3650 33
rect 3666 17 3684 33
rect 3700 17 3718 33
rect 3734 17 3752 33
rect 3768 17 3786 33
rect 3802 17 3820 33
rect 3836 17 3854 33
rect 3870 17 3888 33
rect 3904 17 3922 33
rect 3938 17 3956 33
rect 3972 17 3990 33
rect 4006 17 4024 33
rect 4040 17 4058 33
rect 4074 17 4092 33
rect 4108 17 4126 33
rect 4142 17 4160 33
rect 4176 17 4194 33
rect 4210 17 4228 33
rect 4244 17 4262 33
rect 4278 17 4296 33
rect 4312 17 4330 33
rect 4346 17 4364 33
rect 4380 17 4398 33
rect 4414 17 4432 33
rect 4448 17 4466 33
rect 4482 17 4500 33
rect 4516 17 4534 33
rect 4550 17 4568 33
rect 4584 17 4602 33
rect 4618 17 4636 33
rect 4652 17 4670 33
rect 4686 17 4704 33
rect 4720 17 4738 33
rect 4754 17 4772 33
rect 4788 17 4806 33
rect 4822 17 4840 33
rect 4856 17 4874 33
rect 4890 17 4908 33
rect 4924 17 4942 33
rect 4958 17 4976 33
rect 4992 17 5010 33
rect 5026 17 5044 33
rect 5060 17 5078 33
rect 5094 17 5112 33
rect 5128 17 5146 33
rect 5162 17 5174 33
rect 0 0 5174 17
<< psubdiffcont >>
rect 12 393 28 409
rect 46 393 62 409
rect 80 393 96 409
rect 114 393 130 409
rect 148 393 164 409
rect 182 393 198 409
rect 216 393 232 409
rect 250 393 266 409
rect 284 393 300 409
rect 318 393 334 409
rect 352 393 368 409
rect 386 393 402 409
rect 420 393 436 409
rect 454 393 470 409
rect 488 393 504 409
rect 522 393 538 409
rect 556 393 572 409
rect 590 393 606 409
rect 624 393 640 409
rect 658 393 674 409
rect 692 393 708 409
rect 726 393 742 409
rect 760 393 776 409
rect 794 393 810 409
rect 828 393 844 409
rect 862 393 878 409
rect 896 393 912 409
rect 930 393 946 409
rect 964 393 980 409
rect 998 393 1014 409
rect 1032 393 1048 409
rect 1066 393 1082 409
rect 1100 393 1116 409
rect 1134 393 1150 409
rect 1168 393 1184 409
rect 1202 393 1218 409
rect 1236 393 1252 409
rect 1270 393 1286 409
rect 1304 393 1320 409
rect 1338 393 1354 409
rect 1372 393 1388 409
rect 1406 393 1422 409
rect 1440 393 1456 409
rect 1474 393 1490 409
rect 1508 393 1524 409
rect 1542 393 1558 409
rect 1576 393 1592 409
rect 1610 393 1626 409
rect 1644 393 1660 409
rect 1678 393 1694 409
rect 1712 393 1728 409
rect 1746 393 1762 409
rect 1780 393 1796 409
rect 1814 393 1830 409
rect 1848 393 1864 409
rect 1882 393 1898 409
rect 1916 393 1932 409
rect 1950 393 1966 409
rect 1984 393 2000 409
rect 2018 393 2034 409
rect 2052 393 2068 409
rect 2086 393 2102 409
rect 2120 393 2136 409
rect 2154 393 2170 409
rect 2188 393 2204 409
rect 2222 393 2238 409
rect 2256 393 2272 409
rect 2290 393 2306 409
rect 2324 393 2340 409
rect 2358 393 2374 409
rect 2392 393 2408 409
rect 2426 393 2442 409
rect 2460 393 2476 409
rect 2494 393 2510 409
rect 2528 393 2544 409
rect 2562 393 2578 409
rect 2596 393 2612 409
rect 2630 393 2646 409
rect 2664 393 2680 409
rect 2698 393 2714 409
rect 2732 393 2748 409
rect 2766 393 2782 409
rect 2800 393 2816 409
rect 2834 393 2850 409
rect 2868 393 2884 409
rect 2902 393 2918 409
rect 2936 393 2952 409
rect 2970 393 2986 409
rect 3004 393 3020 409
rect 3038 393 3054 409
rect 3072 393 3088 409
rect 3106 393 3122 409
rect 3140 393 3156 409
rect 3174 393 3190 409
rect 3208 393 3224 409
rect 3242 393 3258 409
rect 3276 393 3292 409
rect 3310 393 3326 409
rect 3344 393 3360 409
rect 3378 393 3394 409
rect 3412 393 3428 409
rect 3446 393 3462 409
rect 3480 393 3496 409
rect 3514 393 3530 409
rect 3548 393 3564 409
rect 3582 393 3598 409
rect 3616 393 3632 409
rect 3650 393 3666 409
rect 3684 393 3700 409
rect 3718 393 3734 409
rect 3752 393 3768 409
rect 3786 393 3802 409
rect 3820 393 3836 409
rect 3854 393 3870 409
rect 3888 393 3904 409
rect 3922 393 3938 409
rect 3956 393 3972 409
rect 3990 393 4006 409
rect 4024 393 4040 409
rect 4058 393 4074 409
rect 4092 393 4108 409
rect 4126 393 4142 409
rect 4160 393 4176 409
rect 4194 393 4210 409
rect 4228 393 4244 409
rect 4262 393 4278 409
rect 4296 393 4312 409
rect 4330 393 4346 409
rect 4364 393 4380 409
rect 4398 393 4414 409
rect 4432 393 4448 409
rect 4466 393 4482 409
rect 4500 393 4516 409
rect 4534 393 4550 409
rect 4568 393 4584 409
rect 4602 393 4618 409
rect 4636 393 4652 409
rect 4670 393 4686 409
rect 4704 393 4720 409
rect 4738 393 4754 409
rect 4772 393 4788 409
rect 4806 393 4822 409
rect 4840 393 4856 409
rect 4874 393 4890 409
rect 4908 393 4924 409
rect 4942 393 4958 409
rect 4976 393 4992 409
rect 5010 393 5026 409
rect 5044 393 5060 409
rect 5078 393 5094 409
rect 5112 393 5128 409
rect 5146 393 5162 409
rect 17 358 33 374
rect 17 324 33 340
rect 17 290 33 306
rect 5141 358 5157 374
rect 5141 324 5157 340
rect 5141 290 5157 306
rect 17 256 33 272
rect 17 222 33 238
rect 17 188 33 204
rect 17 154 33 170
rect 5141 256 5157 272
rect 5141 222 5157 238
rect 5141 188 5157 204
rect 5141 154 5157 170
rect 17 120 33 136
rect 17 86 33 102
rect 17 52 33 68
rect 5141 120 5157 136
rect 5141 86 5157 102
rect 5141 52 5157 68
rect 12 17 28 33
rect 46 17 62 33
rect 80 17 96 33
rect 114 17 130 33
rect 148 17 164 33
rect 182 17 198 33
rect 216 17 232 33
rect 250 17 266 33
rect 284 17 300 33
rect 318 17 334 33
rect 352 17 368 33
rect 386 17 402 33
rect 420 17 436 33
rect 454 17 470 33
rect 488 17 504 33
rect 522 17 538 33
rect 556 17 572 33
rect 590 17 606 33
rect 624 17 640 33
rect 658 17 674 33
rect 692 17 708 33
rect 726 17 742 33
rect 760 17 776 33
rect 794 17 810 33
rect 828 17 844 33
rect 862 17 878 33
rect 896 17 912 33
rect 930 17 946 33
rect 964 17 980 33
rect 998 17 1014 33
rect 1032 17 1048 33
rect 1066 17 1082 33
rect 1100 17 1116 33
rect 1134 17 1150 33
rect 1168 17 1184 33
rect 1202 17 1218 33
rect 1236 17 1252 33
rect 1270 17 1286 33
rect 1304 17 1320 33
rect 1338 17 1354 33
rect 1372 17 1388 33
rect 1406 17 1422 33
rect 1440 17 1456 33
rect 1474 17 1490 33
rect 1508 17 1524 33
rect 1542 17 1558 33
rect 1576 17 1592 33
rect 1610 17 1626 33
rect 1644 17 1660 33
rect 1678 17 1694 33
rect 1712 17 1728 33
rect 1746 17 1762 33
rect 1780 17 1796 33
rect 1814 17 1830 33
rect 1848 17 1864 33
rect 1882 17 1898 33
rect 1916 17 1932 33
rect 1950 17 1966 33
rect 1984 17 2000 33
rect 2018 17 2034 33
rect 2052 17 2068 33
rect 2086 17 2102 33
rect 2120 17 2136 33
rect 2154 17 2170 33
rect 2188 17 2204 33
rect 2222 17 2238 33
rect 2256 17 2272 33
rect 2290 17 2306 33
rect 2324 17 2340 33
rect 2358 17 2374 33
rect 2392 17 2408 33
rect 2426 17 2442 33
rect 2460 17 2476 33
rect 2494 17 2510 33
rect 2528 17 2544 33
rect 2562 17 2578 33
rect 2596 17 2612 33
rect 2630 17 2646 33
rect 2664 17 2680 33
rect 2698 17 2714 33
rect 2732 17 2748 33
rect 2766 17 2782 33
rect 2800 17 2816 33
rect 2834 17 2850 33
rect 2868 17 2884 33
rect 2902 17 2918 33
rect 2936 17 2952 33
rect 2970 17 2986 33
rect 3004 17 3020 33
rect 3038 17 3054 33
rect 3072 17 3088 33
rect 3106 17 3122 33
rect 3140 17 3156 33
rect 3174 17 3190 33
rect 3208 17 3224 33
rect 3242 17 3258 33
rect 3276 17 3292 33
rect 3310 17 3326 33
rect 3344 17 3360 33
rect 3378 17 3394 33
rect 3412 17 3428 33
rect 3446 17 3462 33
rect 3480 17 3496 33
rect 3514 17 3530 33
rect 3548 17 3564 33
rect 3582 17 3598 33
rect 3616 17 3632 33
rect 3650 17 3666 33
rect 3684 17 3700 33
rect 3718 17 3734 33
rect 3752 17 3768 33
rect 3786 17 3802 33
rect 3820 17 3836 33
rect 3854 17 3870 33
rect 3888 17 3904 33
rect 3922 17 3938 33
rect 3956 17 3972 33
rect 3990 17 4006 33
rect 4024 17 4040 33
rect 4058 17 4074 33
rect 4092 17 4108 33
rect 4126 17 4142 33
rect 4160 17 4176 33
rect 4194 17 4210 33
rect 4228 17 4244 33
rect 4262 17 4278 33
rect 4296 17 4312 33
rect 4330 17 4346 33
rect 4364 17 4380 33
rect 4398 17 4414 33
rect 4432 17 4448 33
rect 4466 17 4482 33
rect 4500 17 4516 33
rect 4534 17 4550 33
rect 4568 17 4584 33
rect 4602 17 4618 33
rect 4636 17 4652 33
rect 4670 17 4686 33
rect 4704 17 4720 33
rect 4738 17 4754 33
rect 4772 17 4788 33
rect 4806 17 4822 33
rect 4840 17 4856 33
rect 4874 17 4890 33
rect 4908 17 4924 33
rect 4942 17 4958 33
rect 4976 17 4992 33
rect 5010 17 5026 33
rect 5044 17 5060 33
rect 5078 17 5094 33
rect 5112 17 5128 33
rect 5146 17 5162 33
<< ndiode >>
rect 150 221 5024 276
rect 150 205 165 221
rect 181 205 199 221
rect 215 205 233 221
rect 249 205 267 221
rect 283 205 301 221
rect 317 205 335 221
rect 351 205 369 221
rect 385 205 403 221
rect 419 205 437 221
rect 453 205 471 221
rect 487 205 505 221
rect 521 205 539 221
rect 555 205 573 221
rect 589 205 607 221
rect 623 205 641 221
rect 657 205 675 221
rect 691 205 709 221
rect 725 205 743 221
rect 759 205 777 221
rect 793 205 811 221
rect 827 205 845 221
rect 861 205 879 221
rect 895 205 913 221
rect 929 205 947 221
rect 963 205 981 221
rect 997 205 1015 221
rect 1031 205 1049 221
rect 1065 205 1083 221
rect 1099 205 1117 221
rect 1133 205 1151 221
rect 1167 205 1185 221
rect 1201 205 1219 221
rect 1235 205 1253 221
rect 1269 205 1287 221
rect 1303 205 1321 221
rect 1337 205 1355 221
rect 1371 205 1389 221
rect 1405 205 1423 221
rect 1439 205 1457 221
rect 1473 205 1491 221
rect 1507 205 1525 221
rect 1541 205 1559 221
rect 1575 205 1593 221
rect 1609 205 1627 221
rect 1643 205 1661 221
rect 1677 205 1695 221
rect 1711 205 1729 221
rect 1745 205 1763 221
rect 1779 205 1797 221
rect 1813 205 1831 221
rect 1847 205 1865 221
rect 1881 205 1899 221
rect 1915 205 1933 221
rect 1949 205 1967 221
rect 1983 205 2001 221
rect 2017 205 2035 221
rect 2051 205 2069 221
rect 2085 205 2103 221
rect 2119 205 2137 221
rect 2153 205 2171 221
rect 2187 205 2205 221
rect 2221 205 2239 221
rect 2255 205 2273 221
rect 2289 205 2307 221
rect 2323 205 2341 221
rect 2357 205 2375 221
rect 2391 205 2409 221
rect 2425 205 2443 221
rect 2459 205 2477 221
rect 2493 205 2511 221
rect 2527 205 2545 221
rect 2561 205 2579 221
rect 2595 205 2613 221
rect 2629 205 2647 221
rect 2663 205 2681 221
rect 2697 205 2715 221
rect 2731 205 2749 221
rect 2765 205 2783 221
rect 2799 205 2817 221
rect 2833 205 2851 221
rect 2867 205 2885 221
rect 2901 205 2919 221
rect 2935 205 2953 221
rect 2969 205 2987 221
rect 3003 205 3021 221
rect 3037 205 3055 221
rect 3071 205 3089 221
rect 3105 205 3123 221
rect 3139 205 3157 221
rect 3173 205 3191 221
rect 3207 205 3225 221
rect 3241 205 3259 221
rect 3275 205 3293 221
rect 3309 205 3327 221
rect 3343 205 3361 221
rect 3377 205 3395 221
rect 3411 205 3429 221
rect 3445 205 3463 221
rect 3479 205 3497 221
rect 3513 205 3531 221
rect 3547 205 3565 221
rect 3581 205 3599 221
rect 3615 205 3633 221
rect 3649 205 3667 221
rect 3683 205 3701 221
rect 3717 205 3735 221
rect 3751 205 3769 221
rect 3785 205 3803 221
rect 3819 205 3837 221
rect 3853 205 3871 221
rect 3887 205 3905 221
rect 3921 205 3939 221
rect 3955 205 3973 221
rect 3989 205 4007 221
rect 4023 205 4041 221
rect 4057 205 4075 221
rect 4091 205 4109 221
rect 4125 205 4143 221
rect 4159 205 4177 221
rect 4193 205 4211 221
rect 4227 205 4245 221
rect 4261 205 4279 221
rect 4295 205 4313 221
rect 4329 205 4347 221
rect 4363 205 4381 221
rect 4397 205 4415 221
rect 4431 205 4449 221
rect 4465 205 4483 221
rect 4499 205 4517 221
rect 4533 205 4551 221
rect 4567 205 4585 221
rect 4601 205 4619 221
rect 4635 205 4653 221
rect 4669 205 4687 221
rect 4703 205 4721 221
rect 4737 205 4755 221
rect 4771 205 4789 221
rect 4805 205 4823 221
rect 4839 205 4857 221
rect 4873 205 4891 221
rect 4907 205 4925 221
rect 4941 205 4959 221
rect 4975 205 4993 221
rect 5009 205 5024 221
rect 150 150 5024 205
<< ndiodecont >>
rect 165 205 181 221
rect 199 205 215 221
rect 233 205 249 221
rect 267 205 283 221
rect 301 205 317 221
rect 335 205 351 221
rect 369 205 385 221
rect 403 205 419 221
rect 437 205 453 221
rect 471 205 487 221
rect 505 205 521 221
rect 539 205 555 221
rect 573 205 589 221
rect 607 205 623 221
rect 641 205 657 221
rect 675 205 691 221
rect 709 205 725 221
rect 743 205 759 221
rect 777 205 793 221
rect 811 205 827 221
rect 845 205 861 221
rect 879 205 895 221
rect 913 205 929 221
rect 947 205 963 221
rect 981 205 997 221
rect 1015 205 1031 221
rect 1049 205 1065 221
rect 1083 205 1099 221
rect 1117 205 1133 221
rect 1151 205 1167 221
rect 1185 205 1201 221
rect 1219 205 1235 221
rect 1253 205 1269 221
rect 1287 205 1303 221
rect 1321 205 1337 221
rect 1355 205 1371 221
rect 1389 205 1405 221
rect 1423 205 1439 221
rect 1457 205 1473 221
rect 1491 205 1507 221
rect 1525 205 1541 221
rect 1559 205 1575 221
rect 1593 205 1609 221
rect 1627 205 1643 221
rect 1661 205 1677 221
rect 1695 205 1711 221
rect 1729 205 1745 221
rect 1763 205 1779 221
rect 1797 205 1813 221
rect 1831 205 1847 221
rect 1865 205 1881 221
rect 1899 205 1915 221
rect 1933 205 1949 221
rect 1967 205 1983 221
rect 2001 205 2017 221
rect 2035 205 2051 221
rect 2069 205 2085 221
rect 2103 205 2119 221
rect 2137 205 2153 221
rect 2171 205 2187 221
rect 2205 205 2221 221
rect 2239 205 2255 221
rect 2273 205 2289 221
rect 2307 205 2323 221
rect 2341 205 2357 221
rect 2375 205 2391 221
rect 2409 205 2425 221
rect 2443 205 2459 221
rect 2477 205 2493 221
rect 2511 205 2527 221
rect 2545 205 2561 221
rect 2579 205 2595 221
rect 2613 205 2629 221
rect 2647 205 2663 221
rect 2681 205 2697 221
rect 2715 205 2731 221
rect 2749 205 2765 221
rect 2783 205 2799 221
rect 2817 205 2833 221
rect 2851 205 2867 221
rect 2885 205 2901 221
rect 2919 205 2935 221
rect 2953 205 2969 221
rect 2987 205 3003 221
rect 3021 205 3037 221
rect 3055 205 3071 221
rect 3089 205 3105 221
rect 3123 205 3139 221
rect 3157 205 3173 221
rect 3191 205 3207 221
rect 3225 205 3241 221
rect 3259 205 3275 221
rect 3293 205 3309 221
rect 3327 205 3343 221
rect 3361 205 3377 221
rect 3395 205 3411 221
rect 3429 205 3445 221
rect 3463 205 3479 221
rect 3497 205 3513 221
rect 3531 205 3547 221
rect 3565 205 3581 221
rect 3599 205 3615 221
rect 3633 205 3649 221
rect 3667 205 3683 221
rect 3701 205 3717 221
rect 3735 205 3751 221
rect 3769 205 3785 221
rect 3803 205 3819 221
rect 3837 205 3853 221
rect 3871 205 3887 221
rect 3905 205 3921 221
rect 3939 205 3955 221
rect 3973 205 3989 221
rect 4007 205 4023 221
rect 4041 205 4057 221
rect 4075 205 4091 221
rect 4109 205 4125 221
rect 4143 205 4159 221
rect 4177 205 4193 221
rect 4211 205 4227 221
rect 4245 205 4261 221
rect 4279 205 4295 221
rect 4313 205 4329 221
rect 4347 205 4363 221
rect 4381 205 4397 221
rect 4415 205 4431 221
rect 4449 205 4465 221
rect 4483 205 4499 221
rect 4517 205 4533 221
rect 4551 205 4567 221
rect 4585 205 4601 221
rect 4619 205 4635 221
rect 4653 205 4669 221
rect 4687 205 4703 221
rect 4721 205 4737 221
rect 4755 205 4771 221
rect 4789 205 4805 221
rect 4823 205 4839 221
rect 4857 205 4873 221
rect 4891 205 4907 221
rect 4925 205 4941 221
rect 4959 205 4975 221
rect 4993 205 5009 221
<< metal1 >>
rect 0 409 5174 426
rect 0 393 12 409
rect 28 393 46 409
rect 62 393 80 409
rect 96 393 114 409
rect 130 393 148 409
rect 164 393 182 409
rect 198 393 216 409
rect 232 393 250 409
rect 266 393 284 409
rect 300 393 318 409
rect 334 393 352 409
rect 368 393 386 409
rect 402 393 420 409
rect 436 393 454 409
rect 470 393 488 409
rect 504 393 522 409
rect 538 393 556 409
rect 572 393 590 409
rect 606 393 624 409
rect 640 393 658 409
rect 674 393 692 409
rect 708 393 726 409
rect 742 393 760 409
rect 776 393 794 409
rect 810 393 828 409
rect 844 393 862 409
rect 878 393 896 409
rect 912 393 930 409
rect 946 393 964 409
rect 980 393 998 409
rect 1014 393 1032 409
rect 1048 393 1066 409
rect 1082 393 1100 409
rect 1116 393 1134 409
rect 1150 393 1168 409
rect 1184 393 1202 409
rect 1218 393 1236 409
rect 1252 393 1270 409
rect 1286 393 1304 409
rect 1320 393 1338 409
rect 1354 393 1372 409
rect 1388 393 1406 409
rect 1422 393 1440 409
rect 1456 393 1474 409
rect 1490 393 1508 409
rect 1524 393 1542 409
rect 1558 393 1576 409
rect 1592 393 1610 409
rect 1626 393 1644 409
rect 1660 393 1678 409
rect 1694 393 1712 409
rect 1728 393 1746 409
rect 1762 393 1780 409
rect 1796 393 1814 409
rect 1830 393 1848 409
rect 1864 393 1882 409
rect 1898 393 1916 409
rect 1932 393 1950 409
rect 1966 393 1984 409
rect 2000 393 2018 409
rect 2034 393 2052 409
rect 2068 393 2086 409
rect 2102 393 2120 409
rect 2136 393 2154 409
rect 2170 393 2188 409
rect 2204 393 2222 409
rect 2238 393 2256 409
rect 2272 393 2290 409
rect 2306 393 2324 409
rect 2340 393 2358 409
rect 2374 393 2392 409
rect 2408 393 2426 409
rect 2442 393 2460 409
rect 2476 393 2494 409
rect 2510 393 2528 409
rect 2544 393 2562 409
rect 2578 393 2596 409
rect 2612 393 2630 409
rect 2646 393 2664 409
rect 2680 393 2698 409
rect 2714 393 2732 409
rect 2748 393 2766 409
rect 2782 393 2800 409
rect 2816 393 2834 409
rect 2850 393 2868 409
rect 2884 393 2902 409
rect 2918 393 2936 409
rect 2952 393 2970 409
rect 2986 393 3004 409
rect 3020 393 3038 409
rect 3054 393 3072 409
rect 3088 393 3106 409
rect 3122 393 3140 409
rect 3156 393 3174 409
rect 3190 393 3208 409
rect 3224 393 3242 409
rect 3258 393 3276 409
rect 3292 393 3310 409
rect 3326 393 3344 409
rect 3360 393 3378 409
rect 3394 393 3412 409
rect 3428 393 3446 409
rect 3462 393 3480 409
rect 3496 393 3514 409
rect 3530 393 3548 409
rect 3564 393 3582 409
rect 3598 393 3616 409
rect 3632 393 3650 409
rect 3666 393 3684 409
rect 3700 393 3718 409
rect 3734 393 3752 409
rect 3768 393 3786 409
rect 3802 393 3820 409
rect 3836 393 3854 409
rect 3870 393 3888 409
rect 3904 393 3922 409
rect 3938 393 3956 409
rect 3972 393 3990 409
rect 4006 393 4024 409
rect 4040 393 4058 409
rect 4074 393 4092 409
rect 4108 393 4126 409
rect 4142 393 4160 409
rect 4176 393 4194 409
rect 4210 393 4228 409
rect 4244 393 4262 409
rect 4278 393 4296 409
rect 4312 393 4330 409
rect 4346 393 4364 409
rect 4380 393 4398 409
rect 4414 393 4432 409
rect 4448 393 4466 409
rect 4482 393 4500 409
rect 4516 393 4534 409
rect 4550 393 4568 409
rect 4584 393 4602 409
rect 4618 393 4636 409
rect 4652 393 4670 409
rect 4686 393 4704 409
rect 4720 393 4738 409
rect 4754 393 4772 409
rect 4788 393 4806 409
rect 4822 393 4840 409
rect 4856 393 4874 409
rect 4890 393 4908 409
rect 4924 393 4942 409
rect 4958 393 4976 409
rect 4992 393 5010 409
rect 5026 393 5044 409
rect 5060 393 5078 409
rect 5094 393 5112 409
rect 5128 393 5146 409
rect 5162 393 5174 409
rect 0 376 5174 393
rect 0 374 50 376
rect 0 358 17 374
rect 33 358 50 374
rect 0 340 50 358
rect 0 324 17 340
rect 33 324 50 340
rect 0 306 50 324
rect 0 290 17 306
rect 33 290 50 306
rect 0 272 50 290
rect 0 256 17 272
rect 33 256 50 272
rect 0 238 50 256
rect 0 222 17 238
rect 33 222 50 238
rect 5124 374 5174 376
rect 5124 358 5141 374
rect 5157 358 5174 374
rect 5124 340 5174 358
rect 5124 324 5141 340
rect 5157 324 5174 340
rect 5124 306 5174 324
rect 5124 290 5141 306
rect 5157 290 5174 306
rect 5124 272 5174 290
rect 5124 256 5141 272
rect 5157 256 5174 272
rect 5124 238 5174 256
rect 0 204 50 222
rect 0 188 17 204
rect 33 188 50 204
rect 160 221 5014 226
rect 160 205 165 221
rect 181 205 199 221
rect 215 205 233 221
rect 249 205 267 221
rect 283 205 301 221
rect 317 205 335 221
rect 351 205 369 221
rect 385 205 403 221
rect 419 205 437 221
rect 453 205 471 221
rect 487 205 505 221
rect 521 205 539 221
rect 555 205 573 221
rect 589 205 607 221
rect 623 205 641 221
rect 657 205 675 221
rect 691 205 709 221
rect 725 205 743 221
rect 759 205 777 221
rect 793 205 811 221
rect 827 205 845 221
rect 861 205 879 221
rect 895 205 913 221
rect 929 205 947 221
rect 963 205 981 221
rect 997 205 1015 221
rect 1031 205 1049 221
rect 1065 205 1083 221
rect 1099 205 1117 221
rect 1133 205 1151 221
rect 1167 205 1185 221
rect 1201 205 1219 221
rect 1235 205 1253 221
rect 1269 205 1287 221
rect 1303 205 1321 221
rect 1337 205 1355 221
rect 1371 205 1389 221
rect 1405 205 1423 221
rect 1439 205 1457 221
rect 1473 205 1491 221
rect 1507 205 1525 221
rect 1541 205 1559 221
rect 1575 205 1593 221
rect 1609 205 1627 221
rect 1643 205 1661 221
rect 1677 205 1695 221
rect 1711 205 1729 221
rect 1745 205 1763 221
rect 1779 205 1797 221
rect 1813 205 1831 221
rect 1847 205 1865 221
rect 1881 205 1899 221
rect 1915 205 1933 221
rect 1949 205 1967 221
rect 1983 205 2001 221
rect 2017 205 2035 221
rect 2051 205 2069 221
rect 2085 205 2103 221
rect 2119 205 2137 221
rect 2153 205 2171 221
rect 2187 205 2205 221
rect 2221 205 2239 221
rect 2255 205 2273 221
rect 2289 205 2307 221
rect 2323 205 2341 221
rect 2357 205 2375 221
rect 2391 205 2409 221
rect 2425 205 2443 221
rect 2459 205 2477 221
rect 2493 205 2511 221
rect 2527 205 2545 221
rect 2561 205 2579 221
rect 2595 205 2613 221
rect 2629 205 2647 221
rect 2663 205 2681 221
rect 2697 205 2715 221
rect 2731 205 2749 221
rect 2765 205 2783 221
rect 2799 205 2817 221
rect 2833 205 2851 221
rect 2867 205 2885 221
rect 2901 205 2919 221
rect 2935 205 2953 221
rect 2969 205 2987 221
rect 3003 205 3021 221
rect 3037 205 3055 221
rect 3071 205 3089 221
rect 3105 205 3123 221
rect 3139 205 3157 221
rect 3173 205 3191 221
rect 3207 205 3225 221
rect 3241 205 3259 221
rect 3275 205 3293 221
rect 3309 205 3327 221
rect 3343 205 3361 221
rect 3377 205 3395 221
rect 3411 205 3429 221
rect 3445 205 3463 221
rect 3479 205 3497 221
rect 3513 205 3531 221
rect 3547 205 3565 221
rect 3581 205 3599 221
rect 3615 205 3633 221
rect 3649 205 3667 221
rect 3683 205 3701 221
rect 3717 205 3735 221
rect 3751 205 3769 221
rect 3785 205 3803 221
rect 3819 205 3837 221
rect 3853 205 3871 221
rect 3887 205 3905 221
rect 3921 205 3939 221
rect 3955 205 3973 221
rect 3989 205 4007 221
rect 4023 205 4041 221
rect 4057 205 4075 221
rect 4091 205 4109 221
rect 4125 205 4143 221
rect 4159 205 4177 221
rect 4193 205 4211 221
rect 4227 205 4245 221
rect 4261 205 4279 221
rect 4295 205 4313 221
rect 4329 205 4347 221
rect 4363 205 4381 221
rect 4397 205 4415 221
rect 4431 205 4449 221
rect 4465 205 4483 221
rect 4499 205 4517 221
rect 4533 205 4551 221
rect 4567 205 4585 221
rect 4601 205 4619 221
rect 4635 205 4653 221
rect 4669 205 4687 221
rect 4703 205 4721 221
rect 4737 205 4755 221
rect 4771 205 4789 221
rect 4805 205 4823 221
rect 4839 205 4857 221
rect 4873 205 4891 221
rect 4907 205 4925 221
rect 4941 205 4959 221
rect 4975 205 4993 221
rect 5009 205 5014 221
rect 160 200 5014 205
rect 5124 222 5141 238
rect 5157 222 5174 238
rect 5124 204 5174 222
rect 0 170 50 188
rect 0 154 17 170
rect 33 154 50 170
rect 0 136 50 154
rect 0 120 17 136
rect 33 120 50 136
rect 0 102 50 120
rect 0 86 17 102
rect 33 86 50 102
rect 0 68 50 86
rect 0 52 17 68
rect 33 52 50 68
rect 0 50 50 52
rect 5124 188 5141 204
rect 5157 188 5174 204
rect 5124 170 5174 188
rect 5124 154 5141 170
rect 5157 154 5174 170
rect 5124 136 5174 154
rect 5124 120 5141 136
rect 5157 120 5174 136
rect 5124 102 5174 120
rect 5124 86 5141 102
rect 5157 86 5174 102
rect 5124 68 5174 86
rect 5124 52 5141 68
rect 5157 52 5174 68
rect 5124 50 5174 52
rect 0 33 5174 50
rect 0 17 12 33
rect 28 17 46 33
rect 62 17 80 33
rect 96 17 114 33
rect 130 17 148 33
rect 164 17 182 33
rect 198 17 216 33
rect 232 17 250 33
rect 266 17 284 33
rect 300 17 318 33
rect 334 17 352 33
rect 368 17 386 33
rect 402 17 420 33
rect 436 17 454 33
rect 470 17 488 33
rect 504 17 522 33
rect 538 17 556 33
rect 572 17 590 33
rect 606 17 624 33
rect 640 17 658 33
rect 674 17 692 33
rect 708 17 726 33
rect 742 17 760 33
rect 776 17 794 33
rect 810 17 828 33
rect 844 17 862 33
rect 878 17 896 33
rect 912 17 930 33
rect 946 17 964 33
rect 980 17 998 33
rect 1014 17 1032 33
rect 1048 17 1066 33
rect 1082 17 1100 33
rect 1116 17 1134 33
rect 1150 17 1168 33
rect 1184 17 1202 33
rect 1218 17 1236 33
rect 1252 17 1270 33
rect 1286 17 1304 33
rect 1320 17 1338 33
rect 1354 17 1372 33
rect 1388 17 1406 33
rect 1422 17 1440 33
rect 1456 17 1474 33
rect 1490 17 1508 33
rect 1524 17 1542 33
rect 1558 17 1576 33
rect 1592 17 1610 33
rect 1626 17 1644 33
rect 1660 17 1678 33
rect 1694 17 1712 33
rect 1728 17 1746 33
rect 1762 17 1780 33
rect 1796 17 1814 33
rect 1830 17 1848 33
rect 1864 17 1882 33
rect 1898 17 1916 33
rect 1932 17 1950 33
rect 1966 17 1984 33
rect 2000 17 2018 33
rect 2034 17 2052 33
rect 2068 17 2086 33
rect 2102 17 2120 33
rect 2136 17 2154 33
rect 2170 17 2188 33
rect 2204 17 2222 33
rect 2238 17 2256 33
rect 2272 17 2290 33
rect 2306 17 2324 33
rect 2340 17 2358 33
rect 2374 17 2392 33
rect 2408 17 2426 33
rect 2442 17 2460 33
rect 2476 17 2494 33
rect 2510 17 2528 33
rect 2544 17 2562 33
rect 2578 17 2596 33
rect 2612 17 2630 33
rect 2646 17 2664 33
rect 2680 17 2698 33
rect 2714 17 2732 33
rect 2748 17 2766 33
rect 2782 17 2800 33
rect 2816 17 2834 33
rect 2850 17 2868 33
rect 2884 17 2902 33
rect 2918 17 2936 33
rect 2952 17 2970 33
rect 2986 17 3004 33
rect 3020 17 3038 33
rect 3054 17 3072 33
rect 3088 17 3106 33
rect 3122 17 3140 33
rect 3156 17 3174 33
rect 3190 17 3208 33
rect 3224 17 3242 33
rect 3258 17 3276 33
rect 3292 17 3310 33
rect 3326 17 3344 33
rect 3360 17 3378 33
rect 3394 17 3412 33
rect 3428 17 3446 33
rect 3462 17 3480 33
rect 3496 17 3514 33
rect 3530 17 3548 33
rect 3564 17 3582 33
rect 3598 17 3616 33
rect 3632 17 3650 33
rect 3666 17 3684 33
rect 3700 17 3718 33
rect 3734 17 3752 33
rect 3768 17 3786 33
rect 3802 17 3820 33
rect 3836 17 3854 33
rect 3870 17 3888 33
rect 3904 17 3922 33
rect 3938 17 3956 33
rect 3972 17 3990 33
rect 4006 17 4024 33
rect 4040 17 4058 33
rect 4074 17 4092 33
rect 4108 17 4126 33
rect 4142 17 4160 33
rect 4176 17 4194 33
rect 4210 17 4228 33
rect 4244 17 4262 33
rect 4278 17 4296 33
rect 4312 17 4330 33
rect 4346 17 4364 33
rect 4380 17 4398 33
rect 4414 17 4432 33
rect 4448 17 4466 33
rect 4482 17 4500 33
rect 4516 17 4534 33
rect 4550 17 4568 33
rect 4584 17 4602 33
rect 4618 17 4636 33
rect 4652 17 4670 33
rect 4686 17 4704 33
rect 4720 17 4738 33
rect 4754 17 4772 33
rect 4788 17 4806 33
rect 4822 17 4840 33
rect 4856 17 4874 33
rect 4890 17 4908 33
rect 4924 17 4942 33
rect 4958 17 4976 33
rect 4992 17 5010 33
rect 5026 17 5044 33
rect 5060 17 5078 33
rect 5094 17 5112 33
rect 5128 17 5146 33
rect 5162 17 5174 33
rect 0 0 5174 17
<< labels >>
flabel metal1 0 0 5174 50 0 FreeSans 80 0 0 0 A
port 1 nsew signal bidirectional
flabel metal1 160 200 5014 226 0 FreeSans 80 0 0 0 K
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 5174 426
string generated esd/draw.tcl from esd/DN_NORMAL.tcl; edit those, not this file
<< end >>
