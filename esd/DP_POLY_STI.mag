magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797781233
<< nwell >>
rect 0 0 10444 1000
<< pmos >>
rect 348 626 10096 652
rect 348 348 10096 374
<< pdiff >>
rect 348 566 10096 626
rect 348 374 10096 434
<< nsubdiff >>
rect 48 918 10396 952
rect 48 886 72 918
rect 104 886 140 918
rect 172 886 208 918
rect 240 886 276 918
rect 308 886 344 918
rect 376 886 412 918
rect 444 886 480 918
rect 512 886 548 918
rect 580 886 616 918
rect 648 886 684 918
rect 716 886 752 918
rect 784 886 820 918
rect 852 886 888 918
rect 920 886 956 918
rect 988 886 1024 918
rect 1056 886 1092 918
rect 1124 886 1160 918
rect 1192 886 1228 918
rect 1260 886 1296 918
rect 1328 886 1364 918
rect 1396 886 1432 918
rect 1464 886 1500 918
rect 1532 886 1568 918
rect 1600 886 1636 918
rect 1668 886 1704 918
rect 1736 886 1772 918
rect 1804 886 1840 918
rect 1872 886 1908 918
rect 1940 886 1976 918
rect 2008 886 2044 918
rect 2076 886 2112 918
rect 2144 886 2180 918
rect 2212 886 2248 918
rect 2280 886 2316 918
rect 2348 886 2384 918
rect 2416 886 2452 918
rect 2484 886 2520 918
rect 2552 886 2588 918
rect 2620 886 2656 918
rect 2688 886 2724 918
rect 2756 886 2792 918
rect 2824 886 2860 918
rect 2892 886 2928 918
rect 2960 886 2996 918
rect 3028 886 3064 918
rect 3096 886 3132 918
rect 3164 886 3200 918
rect 3232 886 3268 918
rect 3300 886 3336 918
rect 3368 886 3404 918
rect 3436 886 3472 918
rect 3504 886 3540 918
rect 3572 886 3608 918
rect 3640 886 3676 918
rect 3708 886 3744 918
rect 3776 886 3812 918
rect 3844 886 3880 918
rect 3912 886 3948 918
rect 3980 886 4016 918
rect 4048 886 4084 918
rect 4116 886 4152 918
rect 4184 886 4220 918
rect 4252 886 4288 918
rect 4320 886 4356 918
rect 4388 886 4424 918
rect 4456 886 4492 918
rect 4524 886 4560 918
rect 4592 886 4628 918
rect 4660 886 4696 918
rect 4728 886 4764 918
rect 4796 886 4832 918
rect 4864 886 4900 918
rect 4932 886 4968 918
rect 5000 886 5036 918
rect 5068 886 5104 918
rect 5136 886 5172 918
rect 5204 886 5240 918
rect 5272 886 5308 918
rect 5340 886 5376 918
rect 5408 886 5444 918
rect 5476 886 5512 918
rect 5544 886 5580 918
rect 5612 886 5648 918
rect 5680 886 5716 918
rect 5748 886 5784 918
rect 5816 886 5852 918
rect 5884 886 5920 918
rect 5952 886 5988 918
rect 6020 886 6056 918
rect 6088 886 6124 918
rect 6156 886 6192 918
rect 6224 886 6260 918
rect 6292 886 6328 918
rect 6360 886 6396 918
rect 6428 886 6464 918
rect 6496 886 6532 918
rect 6564 886 6600 918
rect 6632 886 6668 918
rect 6700 886 6736 918
rect 6768 886 6804 918
rect 6836 886 6872 918
rect 6904 886 6940 918
rect 6972 886 7008 918
rect 7040 886 7076 918
rect 7108 886 7144 918
rect 7176 886 7212 918
rect 7244 886 7280 918
rect 7312 886 7348 918
rect 7380 886 7416 918
rect 7448 886 7484 918
rect 7516 886 7552 918
rect 7584 886 7620 918
rect 7652 886 7688 918
rect 7720 886 7756 918
rect 7788 886 7824 918
rect 7856 886 7892 918
rect 7924 886 7960 918
rect 7992 886 8028 918
rect 8060 886 8096 918
rect 8128 886 8164 918
rect 8196 886 8232 918
rect 8264 886 8300 918
rect 8332 886 8368 918
rect 8400 886 8436 918
rect 8468 886 8504 918
rect 8536 886 8572 918
rect 8604 886 8640 918
rect 8672 886 8708 918
rect 8740 886 8776 918
rect 8808 886 8844 918
rect 8876 886 8912 918
rect 8944 886 8980 918
rect 9012 886 9048 918
rect 9080 886 9116 918
rect 9148 886 9184 918
rect 9216 886 9252 918
rect 9284 886 9320 918
rect 9352 886 9388 918
rect 9420 886 9456 918
rect 9488 886 9524 918
rect 9556 886 9592 918
rect 9624 886 9660 918
rect 9692 886 9728 918
rect 9760 886 9796 918
rect 9828 886 9864 918
rect 9896 886 9932 918
rect 9964 886 10000 918
rect 10032 886 10068 918
rect 10100 886 10136 918
rect 10168 886 10204 918
rect 10236 886 10272 918
rect 10304 886 10340 918
rect 10372 886 10396 918
rect 48 852 10396 886
rect 48 822 148 852
rect 48 790 82 822
rect 114 790 148 822
rect 48 754 148 790
rect 48 722 82 754
rect 114 722 148 754
rect 48 686 148 722
rect 10296 822 10396 852
rect 10296 790 10330 822
rect 10362 790 10396 822
rect 10296 754 10396 790
rect 10296 722 10330 754
rect 10362 722 10396 754
rect 48 654 82 686
rect 114 654 148 686
rect 48 618 148 654
rect 10296 686 10396 722
rect 10296 654 10330 686
rect 10362 654 10396 686
rect 48 586 82 618
rect 114 586 148 618
rect 48 550 148 586
rect 48 518 82 550
rect 114 518 148 550
rect 48 482 148 518
rect 48 450 82 482
rect 114 450 148 482
rect 48 414 148 450
rect 48 382 82 414
rect 114 382 148 414
rect 48 346 148 382
rect 10296 618 10396 654
rect 10296 586 10330 618
rect 10362 586 10396 618
rect 10296 550 10396 586
rect 10296 518 10330 550
rect 10362 518 10396 550
rect 10296 482 10396 518
rect 10296 450 10330 482
rect 10362 450 10396 482
rect 10296 414 10396 450
rect 10296 382 10330 414
rect 10362 382 10396 414
rect 48 314 82 346
rect 114 314 148 346
rect 48 278 148 314
rect 10296 346 10396 382
rect 10296 314 10330 346
rect 10362 314 10396 346
rect 48 246 82 278
rect 114 246 148 278
rect 48 210 148 246
rect 48 178 82 210
rect 114 178 148 210
rect 48 148 148 178
rect 10296 278 10396 314
rect 10296 246 10330 278
rect 10362 246 10396 278
rect 10296 210 10396 246
rect 10296 178 10330 210
rect 10362 178 10396 210
rect 10296 148 10396 178
rect 48 114 10396 148
rect 48 82 72 114
rect 104 82 140 114
rect 172 82 208 114
rect 240 82 276 114
rect 308 82 344 114
rect 376 82 412 114
rect 444 82 480 114
rect 512 82 548 114
rect 580 82 616 114
rect 648 82 684 114
rect 716 82 752 114
rect 784 82 820 114
rect 852 82 888 114
rect 920 82 956 114
rect 988 82 1024 114
rect 1056 82 1092 114
rect 1124 82 1160 114
rect 1192 82 1228 114
rect 1260 82 1296 114
rect 1328 82 1364 114
rect 1396 82 1432 114
rect 1464 82 1500 114
rect 1532 82 1568 114
rect 1600 82 1636 114
rect 1668 82 1704 114
rect 1736 82 1772 114
rect 1804 82 1840 114
rect 1872 82 1908 114
rect 1940 82 1976 114
rect 2008 82 2044 114
rect 2076 82 2112 114
rect 2144 82 2180 114
rect 2212 82 2248 114
rect 2280 82 2316 114
rect 2348 82 2384 114
rect 2416 82 2452 114
rect 2484 82 2520 114
rect 2552 82 2588 114
rect 2620 82 2656 114
rect 2688 82 2724 114
rect 2756 82 2792 114
rect 2824 82 2860 114
rect 2892 82 2928 114
rect 2960 82 2996 114
rect 3028 82 3064 114
rect 3096 82 3132 114
rect 3164 82 3200 114
rect 3232 82 3268 114
rect 3300 82 3336 114
rect 3368 82 3404 114
rect 3436 82 3472 114
rect 3504 82 3540 114
rect 3572 82 3608 114
rect 3640 82 3676 114
rect 3708 82 3744 114
rect 3776 82 3812 114
rect 3844 82 3880 114
rect 3912 82 3948 114
rect 3980 82 4016 114
rect 4048 82 4084 114
rect 4116 82 4152 114
rect 4184 82 4220 114
rect 4252 82 4288 114
rect 4320 82 4356 114
rect 4388 82 4424 114
rect 4456 82 4492 114
rect 4524 82 4560 114
rect 4592 82 4628 114
rect 4660 82 4696 114
rect 4728 82 4764 114
rect 4796 82 4832 114
rect 4864 82 4900 114
rect 4932 82 4968 114
rect 5000 82 5036 114
rect 5068 82 5104 114
rect 5136 82 5172 114
rect 5204 82 5240 114
rect 5272 82 5308 114
rect 5340 82 5376 114
rect 5408 82 5444 114
rect 5476 82 5512 114
rect 5544 82 5580 114
rect 5612 82 5648 114
rect 5680 82 5716 114
rect 5748 82 5784 114
rect 5816 82 5852 114
rect 5884 82 5920 114
rect 5952 82 5988 114
rect 6020 82 6056 114
rect 6088 82 6124 114
rect 6156 82 6192 114
rect 6224 82 6260 114
rect 6292 82 6328 114
rect 6360 82 6396 114
rect 6428 82 6464 114
rect 6496 82 6532 114
rect 6564 82 6600 114
rect 6632 82 6668 114
rect 6700 82 6736 114
rect 6768 82 6804 114
rect 6836 82 6872 114
rect 6904 82 6940 114
rect 6972 82 7008 114
rect 7040 82 7076 114
rect 7108 82 7144 114
rect 7176 82 7212 114
rect 7244 82 7280 114
rect 7312 82 7348 114
rect 7380 82 7416 114
rect 7448 82 7484 114
rect 7516 82 7552 114
rect 7584 82 7620 114
rect 7652 82 7688 114
rect 7720 82 7756 114
rect 7788 82 7824 114
rect 7856 82 7892 114
rect 7924 82 7960 114
rect 7992 82 8028 114
rect 8060 82 8096 114
rect 8128 82 8164 114
rect 8196 82 8232 114
rect 8264 82 8300 114
rect 8332 82 8368 114
rect 8400 82 8436 114
rect 8468 82 8504 114
rect 8536 82 8572 114
rect 8604 82 8640 114
rect 8672 82 8708 114
rect 8740 82 8776 114
rect 8808 82 8844 114
rect 8876 82 8912 114
rect 8944 82 8980 114
rect 9012 82 9048 114
rect 9080 82 9116 114
rect 9148 82 9184 114
rect 9216 82 9252 114
rect 9284 82 9320 114
rect 9352 82 9388 114
rect 9420 82 9456 114
rect 9488 82 9524 114
rect 9556 82 9592 114
rect 9624 82 9660 114
rect 9692 82 9728 114
rect 9760 82 9796 114
rect 9828 82 9864 114
rect 9896 82 9932 114
rect 9964 82 10000 114
rect 10032 82 10068 114
rect 10100 82 10136 114
rect 10168 82 10204 114
rect 10236 82 10272 114
rect 10304 82 10340 114
rect 10372 82 10396 114
rect 48 48 10396 82
<< nsubdiffcont >>
rect 72 886 104 918
rect 140 886 172 918
rect 208 886 240 918
rect 276 886 308 918
rect 344 886 376 918
rect 412 886 444 918
rect 480 886 512 918
rect 548 886 580 918
rect 616 886 648 918
rect 684 886 716 918
rect 752 886 784 918
rect 820 886 852 918
rect 888 886 920 918
rect 956 886 988 918
rect 1024 886 1056 918
rect 1092 886 1124 918
rect 1160 886 1192 918
rect 1228 886 1260 918
rect 1296 886 1328 918
rect 1364 886 1396 918
rect 1432 886 1464 918
rect 1500 886 1532 918
rect 1568 886 1600 918
rect 1636 886 1668 918
rect 1704 886 1736 918
rect 1772 886 1804 918
rect 1840 886 1872 918
rect 1908 886 1940 918
rect 1976 886 2008 918
rect 2044 886 2076 918
rect 2112 886 2144 918
rect 2180 886 2212 918
rect 2248 886 2280 918
rect 2316 886 2348 918
rect 2384 886 2416 918
rect 2452 886 2484 918
rect 2520 886 2552 918
rect 2588 886 2620 918
rect 2656 886 2688 918
rect 2724 886 2756 918
rect 2792 886 2824 918
rect 2860 886 2892 918
rect 2928 886 2960 918
rect 2996 886 3028 918
rect 3064 886 3096 918
rect 3132 886 3164 918
rect 3200 886 3232 918
rect 3268 886 3300 918
rect 3336 886 3368 918
rect 3404 886 3436 918
rect 3472 886 3504 918
rect 3540 886 3572 918
rect 3608 886 3640 918
rect 3676 886 3708 918
rect 3744 886 3776 918
rect 3812 886 3844 918
rect 3880 886 3912 918
rect 3948 886 3980 918
rect 4016 886 4048 918
rect 4084 886 4116 918
rect 4152 886 4184 918
rect 4220 886 4252 918
rect 4288 886 4320 918
rect 4356 886 4388 918
rect 4424 886 4456 918
rect 4492 886 4524 918
rect 4560 886 4592 918
rect 4628 886 4660 918
rect 4696 886 4728 918
rect 4764 886 4796 918
rect 4832 886 4864 918
rect 4900 886 4932 918
rect 4968 886 5000 918
rect 5036 886 5068 918
rect 5104 886 5136 918
rect 5172 886 5204 918
rect 5240 886 5272 918
rect 5308 886 5340 918
rect 5376 886 5408 918
rect 5444 886 5476 918
rect 5512 886 5544 918
rect 5580 886 5612 918
rect 5648 886 5680 918
rect 5716 886 5748 918
rect 5784 886 5816 918
rect 5852 886 5884 918
rect 5920 886 5952 918
rect 5988 886 6020 918
rect 6056 886 6088 918
rect 6124 886 6156 918
rect 6192 886 6224 918
rect 6260 886 6292 918
rect 6328 886 6360 918
rect 6396 886 6428 918
rect 6464 886 6496 918
rect 6532 886 6564 918
rect 6600 886 6632 918
rect 6668 886 6700 918
rect 6736 886 6768 918
rect 6804 886 6836 918
rect 6872 886 6904 918
rect 6940 886 6972 918
rect 7008 886 7040 918
rect 7076 886 7108 918
rect 7144 886 7176 918
rect 7212 886 7244 918
rect 7280 886 7312 918
rect 7348 886 7380 918
rect 7416 886 7448 918
rect 7484 886 7516 918
rect 7552 886 7584 918
rect 7620 886 7652 918
rect 7688 886 7720 918
rect 7756 886 7788 918
rect 7824 886 7856 918
rect 7892 886 7924 918
rect 7960 886 7992 918
rect 8028 886 8060 918
rect 8096 886 8128 918
rect 8164 886 8196 918
rect 8232 886 8264 918
rect 8300 886 8332 918
rect 8368 886 8400 918
rect 8436 886 8468 918
rect 8504 886 8536 918
rect 8572 886 8604 918
rect 8640 886 8672 918
rect 8708 886 8740 918
rect 8776 886 8808 918
rect 8844 886 8876 918
rect 8912 886 8944 918
rect 8980 886 9012 918
rect 9048 886 9080 918
rect 9116 886 9148 918
rect 9184 886 9216 918
rect 9252 886 9284 918
rect 9320 886 9352 918
rect 9388 886 9420 918
rect 9456 886 9488 918
rect 9524 886 9556 918
rect 9592 886 9624 918
rect 9660 886 9692 918
rect 9728 886 9760 918
rect 9796 886 9828 918
rect 9864 886 9896 918
rect 9932 886 9964 918
rect 10000 886 10032 918
rect 10068 886 10100 918
rect 10136 886 10168 918
rect 10204 886 10236 918
rect 10272 886 10304 918
rect 10340 886 10372 918
rect 82 790 114 822
rect 82 722 114 754
rect 10330 790 10362 822
rect 10330 722 10362 754
rect 82 654 114 686
rect 10330 654 10362 686
rect 82 586 114 618
rect 82 518 114 550
rect 82 450 114 482
rect 82 382 114 414
rect 10330 586 10362 618
rect 10330 518 10362 550
rect 10330 450 10362 482
rect 10330 382 10362 414
rect 82 314 114 346
rect 10330 314 10362 346
rect 82 246 114 278
rect 82 178 114 210
rect 10330 246 10362 278
rect 10330 178 10362 210
rect 72 82 104 114
rect 140 82 172 114
rect 208 82 240 114
rect 276 82 308 114
rect 344 82 376 114
rect 412 82 444 114
rect 480 82 512 114
rect 548 82 580 114
rect 616 82 648 114
rect 684 82 716 114
rect 752 82 784 114
rect 820 82 852 114
rect 888 82 920 114
rect 956 82 988 114
rect 1024 82 1056 114
rect 1092 82 1124 114
rect 1160 82 1192 114
rect 1228 82 1260 114
rect 1296 82 1328 114
rect 1364 82 1396 114
rect 1432 82 1464 114
rect 1500 82 1532 114
rect 1568 82 1600 114
rect 1636 82 1668 114
rect 1704 82 1736 114
rect 1772 82 1804 114
rect 1840 82 1872 114
rect 1908 82 1940 114
rect 1976 82 2008 114
rect 2044 82 2076 114
rect 2112 82 2144 114
rect 2180 82 2212 114
rect 2248 82 2280 114
rect 2316 82 2348 114
rect 2384 82 2416 114
rect 2452 82 2484 114
rect 2520 82 2552 114
rect 2588 82 2620 114
rect 2656 82 2688 114
rect 2724 82 2756 114
rect 2792 82 2824 114
rect 2860 82 2892 114
rect 2928 82 2960 114
rect 2996 82 3028 114
rect 3064 82 3096 114
rect 3132 82 3164 114
rect 3200 82 3232 114
rect 3268 82 3300 114
rect 3336 82 3368 114
rect 3404 82 3436 114
rect 3472 82 3504 114
rect 3540 82 3572 114
rect 3608 82 3640 114
rect 3676 82 3708 114
rect 3744 82 3776 114
rect 3812 82 3844 114
rect 3880 82 3912 114
rect 3948 82 3980 114
rect 4016 82 4048 114
rect 4084 82 4116 114
rect 4152 82 4184 114
rect 4220 82 4252 114
rect 4288 82 4320 114
rect 4356 82 4388 114
rect 4424 82 4456 114
rect 4492 82 4524 114
rect 4560 82 4592 114
rect 4628 82 4660 114
rect 4696 82 4728 114
rect 4764 82 4796 114
rect 4832 82 4864 114
rect 4900 82 4932 114
rect 4968 82 5000 114
rect 5036 82 5068 114
rect 5104 82 5136 114
rect 5172 82 5204 114
rect 5240 82 5272 114
rect 5308 82 5340 114
rect 5376 82 5408 114
rect 5444 82 5476 114
rect 5512 82 5544 114
rect 5580 82 5612 114
rect 5648 82 5680 114
rect 5716 82 5748 114
rect 5784 82 5816 114
rect 5852 82 5884 114
rect 5920 82 5952 114
rect 5988 82 6020 114
rect 6056 82 6088 114
rect 6124 82 6156 114
rect 6192 82 6224 114
rect 6260 82 6292 114
rect 6328 82 6360 114
rect 6396 82 6428 114
rect 6464 82 6496 114
rect 6532 82 6564 114
rect 6600 82 6632 114
rect 6668 82 6700 114
rect 6736 82 6768 114
rect 6804 82 6836 114
rect 6872 82 6904 114
rect 6940 82 6972 114
rect 7008 82 7040 114
rect 7076 82 7108 114
rect 7144 82 7176 114
rect 7212 82 7244 114
rect 7280 82 7312 114
rect 7348 82 7380 114
rect 7416 82 7448 114
rect 7484 82 7516 114
rect 7552 82 7584 114
rect 7620 82 7652 114
rect 7688 82 7720 114
rect 7756 82 7788 114
rect 7824 82 7856 114
rect 7892 82 7924 114
rect 7960 82 7992 114
rect 8028 82 8060 114
rect 8096 82 8128 114
rect 8164 82 8196 114
rect 8232 82 8264 114
rect 8300 82 8332 114
rect 8368 82 8400 114
rect 8436 82 8468 114
rect 8504 82 8536 114
rect 8572 82 8604 114
rect 8640 82 8672 114
rect 8708 82 8740 114
rect 8776 82 8808 114
rect 8844 82 8876 114
rect 8912 82 8944 114
rect 8980 82 9012 114
rect 9048 82 9080 114
rect 9116 82 9148 114
rect 9184 82 9216 114
rect 9252 82 9284 114
rect 9320 82 9352 114
rect 9388 82 9420 114
rect 9456 82 9488 114
rect 9524 82 9556 114
rect 9592 82 9624 114
rect 9660 82 9692 114
rect 9728 82 9760 114
rect 9796 82 9828 114
rect 9864 82 9896 114
rect 9932 82 9964 114
rect 10000 82 10032 114
rect 10068 82 10100 114
rect 10136 82 10168 114
rect 10204 82 10236 114
rect 10272 82 10304 114
rect 10340 82 10372 114
<< poly >>
rect 248 673 10196 688
rect 248 641 262 673
rect 294 652 10196 673
rect 294 641 348 652
rect 248 626 348 641
rect 10096 626 10196 652
rect 248 359 348 374
rect 248 327 262 359
rect 294 348 348 359
rect 10096 348 10196 374
rect 294 327 10196 348
rect 248 312 10196 327
<< polycont >>
rect 262 641 294 673
rect 262 327 294 359
<< pdiode >>
rect 348 516 10096 566
rect 348 484 378 516
rect 410 484 446 516
rect 478 484 514 516
rect 546 484 582 516
rect 614 484 650 516
rect 682 484 718 516
rect 750 484 786 516
rect 818 484 854 516
rect 886 484 922 516
rect 954 484 990 516
rect 1022 484 1058 516
rect 1090 484 1126 516
rect 1158 484 1194 516
rect 1226 484 1262 516
rect 1294 484 1330 516
rect 1362 484 1398 516
rect 1430 484 1466 516
rect 1498 484 1534 516
rect 1566 484 1602 516
rect 1634 484 1670 516
rect 1702 484 1738 516
rect 1770 484 1806 516
rect 1838 484 1874 516
rect 1906 484 1942 516
rect 1974 484 2010 516
rect 2042 484 2078 516
rect 2110 484 2146 516
rect 2178 484 2214 516
rect 2246 484 2282 516
rect 2314 484 2350 516
rect 2382 484 2418 516
rect 2450 484 2486 516
rect 2518 484 2554 516
rect 2586 484 2622 516
rect 2654 484 2690 516
rect 2722 484 2758 516
rect 2790 484 2826 516
rect 2858 484 2894 516
rect 2926 484 2962 516
rect 2994 484 3030 516
rect 3062 484 3098 516
rect 3130 484 3166 516
rect 3198 484 3234 516
rect 3266 484 3302 516
rect 3334 484 3370 516
rect 3402 484 3438 516
rect 3470 484 3506 516
rect 3538 484 3574 516
rect 3606 484 3642 516
rect 3674 484 3710 516
rect 3742 484 3778 516
rect 3810 484 3846 516
rect 3878 484 3914 516
rect 3946 484 3982 516
rect 4014 484 4050 516
rect 4082 484 4118 516
rect 4150 484 4186 516
rect 4218 484 4254 516
rect 4286 484 4322 516
rect 4354 484 4390 516
rect 4422 484 4458 516
rect 4490 484 4526 516
rect 4558 484 4594 516
rect 4626 484 4662 516
rect 4694 484 4730 516
rect 4762 484 4798 516
rect 4830 484 4866 516
rect 4898 484 4934 516
rect 4966 484 5002 516
rect 5034 484 5070 516
rect 5102 484 5138 516
rect 5170 484 5206 516
rect 5238 484 5274 516
rect 5306 484 5342 516
rect 5374 484 5410 516
rect 5442 484 5478 516
rect 5510 484 5546 516
rect 5578 484 5614 516
rect 5646 484 5682 516
rect 5714 484 5750 516
rect 5782 484 5818 516
rect 5850 484 5886 516
rect 5918 484 5954 516
rect 5986 484 6022 516
rect 6054 484 6090 516
rect 6122 484 6158 516
rect 6190 484 6226 516
rect 6258 484 6294 516
rect 6326 484 6362 516
rect 6394 484 6430 516
rect 6462 484 6498 516
rect 6530 484 6566 516
rect 6598 484 6634 516
rect 6666 484 6702 516
rect 6734 484 6770 516
rect 6802 484 6838 516
rect 6870 484 6906 516
rect 6938 484 6974 516
rect 7006 484 7042 516
rect 7074 484 7110 516
rect 7142 484 7178 516
rect 7210 484 7246 516
rect 7278 484 7314 516
rect 7346 484 7382 516
rect 7414 484 7450 516
rect 7482 484 7518 516
rect 7550 484 7586 516
rect 7618 484 7654 516
rect 7686 484 7722 516
rect 7754 484 7790 516
rect 7822 484 7858 516
rect 7890 484 7926 516
rect 7958 484 7994 516
rect 8026 484 8062 516
rect 8094 484 8130 516
rect 8162 484 8198 516
rect 8230 484 8266 516
rect 8298 484 8334 516
rect 8366 484 8402 516
rect 8434 484 8470 516
rect 8502 484 8538 516
rect 8570 484 8606 516
rect 8638 484 8674 516
rect 8706 484 8742 516
rect 8774 484 8810 516
rect 8842 484 8878 516
rect 8910 484 8946 516
rect 8978 484 9014 516
rect 9046 484 9082 516
rect 9114 484 9150 516
rect 9182 484 9218 516
rect 9250 484 9286 516
rect 9318 484 9354 516
rect 9386 484 9422 516
rect 9454 484 9490 516
rect 9522 484 9558 516
rect 9590 484 9626 516
rect 9658 484 9694 516
rect 9726 484 9762 516
rect 9794 484 9830 516
rect 9862 484 9898 516
rect 9930 484 9966 516
rect 9998 484 10034 516
rect 10066 484 10096 516
rect 348 434 10096 484
<< pdiodecont >>
rect 378 484 410 516
rect 446 484 478 516
rect 514 484 546 516
rect 582 484 614 516
rect 650 484 682 516
rect 718 484 750 516
rect 786 484 818 516
rect 854 484 886 516
rect 922 484 954 516
rect 990 484 1022 516
rect 1058 484 1090 516
rect 1126 484 1158 516
rect 1194 484 1226 516
rect 1262 484 1294 516
rect 1330 484 1362 516
rect 1398 484 1430 516
rect 1466 484 1498 516
rect 1534 484 1566 516
rect 1602 484 1634 516
rect 1670 484 1702 516
rect 1738 484 1770 516
rect 1806 484 1838 516
rect 1874 484 1906 516
rect 1942 484 1974 516
rect 2010 484 2042 516
rect 2078 484 2110 516
rect 2146 484 2178 516
rect 2214 484 2246 516
rect 2282 484 2314 516
rect 2350 484 2382 516
rect 2418 484 2450 516
rect 2486 484 2518 516
rect 2554 484 2586 516
rect 2622 484 2654 516
rect 2690 484 2722 516
rect 2758 484 2790 516
rect 2826 484 2858 516
rect 2894 484 2926 516
rect 2962 484 2994 516
rect 3030 484 3062 516
rect 3098 484 3130 516
rect 3166 484 3198 516
rect 3234 484 3266 516
rect 3302 484 3334 516
rect 3370 484 3402 516
rect 3438 484 3470 516
rect 3506 484 3538 516
rect 3574 484 3606 516
rect 3642 484 3674 516
rect 3710 484 3742 516
rect 3778 484 3810 516
rect 3846 484 3878 516
rect 3914 484 3946 516
rect 3982 484 4014 516
rect 4050 484 4082 516
rect 4118 484 4150 516
rect 4186 484 4218 516
rect 4254 484 4286 516
rect 4322 484 4354 516
rect 4390 484 4422 516
rect 4458 484 4490 516
rect 4526 484 4558 516
rect 4594 484 4626 516
rect 4662 484 4694 516
rect 4730 484 4762 516
rect 4798 484 4830 516
rect 4866 484 4898 516
rect 4934 484 4966 516
rect 5002 484 5034 516
rect 5070 484 5102 516
rect 5138 484 5170 516
rect 5206 484 5238 516
rect 5274 484 5306 516
rect 5342 484 5374 516
rect 5410 484 5442 516
rect 5478 484 5510 516
rect 5546 484 5578 516
rect 5614 484 5646 516
rect 5682 484 5714 516
rect 5750 484 5782 516
rect 5818 484 5850 516
rect 5886 484 5918 516
rect 5954 484 5986 516
rect 6022 484 6054 516
rect 6090 484 6122 516
rect 6158 484 6190 516
rect 6226 484 6258 516
rect 6294 484 6326 516
rect 6362 484 6394 516
rect 6430 484 6462 516
rect 6498 484 6530 516
rect 6566 484 6598 516
rect 6634 484 6666 516
rect 6702 484 6734 516
rect 6770 484 6802 516
rect 6838 484 6870 516
rect 6906 484 6938 516
rect 6974 484 7006 516
rect 7042 484 7074 516
rect 7110 484 7142 516
rect 7178 484 7210 516
rect 7246 484 7278 516
rect 7314 484 7346 516
rect 7382 484 7414 516
rect 7450 484 7482 516
rect 7518 484 7550 516
rect 7586 484 7618 516
rect 7654 484 7686 516
rect 7722 484 7754 516
rect 7790 484 7822 516
rect 7858 484 7890 516
rect 7926 484 7958 516
rect 7994 484 8026 516
rect 8062 484 8094 516
rect 8130 484 8162 516
rect 8198 484 8230 516
rect 8266 484 8298 516
rect 8334 484 8366 516
rect 8402 484 8434 516
rect 8470 484 8502 516
rect 8538 484 8570 516
rect 8606 484 8638 516
rect 8674 484 8706 516
rect 8742 484 8774 516
rect 8810 484 8842 516
rect 8878 484 8910 516
rect 8946 484 8978 516
rect 9014 484 9046 516
rect 9082 484 9114 516
rect 9150 484 9182 516
rect 9218 484 9250 516
rect 9286 484 9318 516
rect 9354 484 9386 516
rect 9422 484 9454 516
rect 9490 484 9522 516
rect 9558 484 9590 516
rect 9626 484 9658 516
rect 9694 484 9726 516
rect 9762 484 9794 516
rect 9830 484 9862 516
rect 9898 484 9930 516
rect 9966 484 9998 516
rect 10034 484 10066 516
<< metal1 >>
rect 48 918 10396 952
rect 48 886 72 918
rect 104 886 140 918
rect 172 886 208 918
rect 240 886 276 918
rect 308 886 344 918
rect 376 886 412 918
rect 444 886 480 918
rect 512 886 548 918
rect 580 886 616 918
rect 648 886 684 918
rect 716 886 752 918
rect 784 886 820 918
rect 852 886 888 918
rect 920 886 956 918
rect 988 886 1024 918
rect 1056 886 1092 918
rect 1124 886 1160 918
rect 1192 886 1228 918
rect 1260 886 1296 918
rect 1328 886 1364 918
rect 1396 886 1432 918
rect 1464 886 1500 918
rect 1532 886 1568 918
rect 1600 886 1636 918
rect 1668 886 1704 918
rect 1736 886 1772 918
rect 1804 886 1840 918
rect 1872 886 1908 918
rect 1940 886 1976 918
rect 2008 886 2044 918
rect 2076 886 2112 918
rect 2144 886 2180 918
rect 2212 886 2248 918
rect 2280 886 2316 918
rect 2348 886 2384 918
rect 2416 886 2452 918
rect 2484 886 2520 918
rect 2552 886 2588 918
rect 2620 886 2656 918
rect 2688 886 2724 918
rect 2756 886 2792 918
rect 2824 886 2860 918
rect 2892 886 2928 918
rect 2960 886 2996 918
rect 3028 886 3064 918
rect 3096 886 3132 918
rect 3164 886 3200 918
rect 3232 886 3268 918
rect 3300 886 3336 918
rect 3368 886 3404 918
rect 3436 886 3472 918
rect 3504 886 3540 918
rect 3572 886 3608 918
rect 3640 886 3676 918
rect 3708 886 3744 918
rect 3776 886 3812 918
rect 3844 886 3880 918
rect 3912 886 3948 918
rect 3980 886 4016 918
rect 4048 886 4084 918
rect 4116 886 4152 918
rect 4184 886 4220 918
rect 4252 886 4288 918
rect 4320 886 4356 918
rect 4388 886 4424 918
rect 4456 886 4492 918
rect 4524 886 4560 918
rect 4592 886 4628 918
rect 4660 886 4696 918
rect 4728 886 4764 918
rect 4796 886 4832 918
rect 4864 886 4900 918
rect 4932 886 4968 918
rect 5000 886 5036 918
rect 5068 886 5104 918
rect 5136 886 5172 918
rect 5204 886 5240 918
rect 5272 886 5308 918
rect 5340 886 5376 918
rect 5408 886 5444 918
rect 5476 886 5512 918
rect 5544 886 5580 918
rect 5612 886 5648 918
rect 5680 886 5716 918
rect 5748 886 5784 918
rect 5816 886 5852 918
rect 5884 886 5920 918
rect 5952 886 5988 918
rect 6020 886 6056 918
rect 6088 886 6124 918
rect 6156 886 6192 918
rect 6224 886 6260 918
rect 6292 886 6328 918
rect 6360 886 6396 918
rect 6428 886 6464 918
rect 6496 886 6532 918
rect 6564 886 6600 918
rect 6632 886 6668 918
rect 6700 886 6736 918
rect 6768 886 6804 918
rect 6836 886 6872 918
rect 6904 886 6940 918
rect 6972 886 7008 918
rect 7040 886 7076 918
rect 7108 886 7144 918
rect 7176 886 7212 918
rect 7244 886 7280 918
rect 7312 886 7348 918
rect 7380 886 7416 918
rect 7448 886 7484 918
rect 7516 886 7552 918
rect 7584 886 7620 918
rect 7652 886 7688 918
rect 7720 886 7756 918
rect 7788 886 7824 918
rect 7856 886 7892 918
rect 7924 886 7960 918
rect 7992 886 8028 918
rect 8060 886 8096 918
rect 8128 886 8164 918
rect 8196 886 8232 918
rect 8264 886 8300 918
rect 8332 886 8368 918
rect 8400 886 8436 918
rect 8468 886 8504 918
rect 8536 886 8572 918
rect 8604 886 8640 918
rect 8672 886 8708 918
rect 8740 886 8776 918
rect 8808 886 8844 918
rect 8876 886 8912 918
rect 8944 886 8980 918
rect 9012 886 9048 918
rect 9080 886 9116 918
rect 9148 886 9184 918
rect 9216 886 9252 918
rect 9284 886 9320 918
rect 9352 886 9388 918
rect 9420 886 9456 918
rect 9488 886 9524 918
rect 9556 886 9592 918
rect 9624 886 9660 918
rect 9692 886 9728 918
rect 9760 886 9796 918
rect 9828 886 9864 918
rect 9896 886 9932 918
rect 9964 886 10000 918
rect 10032 886 10068 918
rect 10100 886 10136 918
rect 10168 886 10204 918
rect 10236 886 10272 918
rect 10304 886 10340 918
rect 10372 886 10396 918
rect 48 852 10396 886
rect 48 822 148 852
rect 48 790 82 822
rect 114 790 148 822
rect 48 754 148 790
rect 48 722 82 754
rect 114 722 148 754
rect 48 686 148 722
rect 48 654 82 686
rect 114 654 148 686
rect 10296 822 10396 852
rect 10296 790 10330 822
rect 10362 790 10396 822
rect 10296 754 10396 790
rect 10296 722 10330 754
rect 10362 722 10396 754
rect 10296 686 10396 722
rect 48 618 148 654
rect 48 586 82 618
rect 114 586 148 618
rect 48 550 148 586
rect 48 518 82 550
rect 114 518 148 550
rect 48 482 148 518
rect 48 450 82 482
rect 114 450 148 482
rect 48 414 148 450
rect 48 382 82 414
rect 114 382 148 414
rect 48 346 148 382
rect 48 314 82 346
rect 114 314 148 346
rect 262 673 294 683
rect 262 359 294 641
rect 10296 654 10330 686
rect 10362 654 10396 686
rect 10296 618 10396 654
rect 10296 586 10330 618
rect 10362 586 10396 618
rect 10296 550 10396 586
rect 368 516 10076 526
rect 368 484 378 516
rect 410 484 446 516
rect 478 484 514 516
rect 546 484 582 516
rect 614 484 650 516
rect 682 484 718 516
rect 750 484 786 516
rect 818 484 854 516
rect 886 484 922 516
rect 954 484 990 516
rect 1022 484 1058 516
rect 1090 484 1126 516
rect 1158 484 1194 516
rect 1226 484 1262 516
rect 1294 484 1330 516
rect 1362 484 1398 516
rect 1430 484 1466 516
rect 1498 484 1534 516
rect 1566 484 1602 516
rect 1634 484 1670 516
rect 1702 484 1738 516
rect 1770 484 1806 516
rect 1838 484 1874 516
rect 1906 484 1942 516
rect 1974 484 2010 516
rect 2042 484 2078 516
rect 2110 484 2146 516
rect 2178 484 2214 516
rect 2246 484 2282 516
rect 2314 484 2350 516
rect 2382 484 2418 516
rect 2450 484 2486 516
rect 2518 484 2554 516
rect 2586 484 2622 516
rect 2654 484 2690 516
rect 2722 484 2758 516
rect 2790 484 2826 516
rect 2858 484 2894 516
rect 2926 484 2962 516
rect 2994 484 3030 516
rect 3062 484 3098 516
rect 3130 484 3166 516
rect 3198 484 3234 516
rect 3266 484 3302 516
rect 3334 484 3370 516
rect 3402 484 3438 516
rect 3470 484 3506 516
rect 3538 484 3574 516
rect 3606 484 3642 516
rect 3674 484 3710 516
rect 3742 484 3778 516
rect 3810 484 3846 516
rect 3878 484 3914 516
rect 3946 484 3982 516
rect 4014 484 4050 516
rect 4082 484 4118 516
rect 4150 484 4186 516
rect 4218 484 4254 516
rect 4286 484 4322 516
rect 4354 484 4390 516
rect 4422 484 4458 516
rect 4490 484 4526 516
rect 4558 484 4594 516
rect 4626 484 4662 516
rect 4694 484 4730 516
rect 4762 484 4798 516
rect 4830 484 4866 516
rect 4898 484 4934 516
rect 4966 484 5002 516
rect 5034 484 5070 516
rect 5102 484 5138 516
rect 5170 484 5206 516
rect 5238 484 5274 516
rect 5306 484 5342 516
rect 5374 484 5410 516
rect 5442 484 5478 516
rect 5510 484 5546 516
rect 5578 484 5614 516
rect 5646 484 5682 516
rect 5714 484 5750 516
rect 5782 484 5818 516
rect 5850 484 5886 516
rect 5918 484 5954 516
rect 5986 484 6022 516
rect 6054 484 6090 516
rect 6122 484 6158 516
rect 6190 484 6226 516
rect 6258 484 6294 516
rect 6326 484 6362 516
rect 6394 484 6430 516
rect 6462 484 6498 516
rect 6530 484 6566 516
rect 6598 484 6634 516
rect 6666 484 6702 516
rect 6734 484 6770 516
rect 6802 484 6838 516
rect 6870 484 6906 516
rect 6938 484 6974 516
rect 7006 484 7042 516
rect 7074 484 7110 516
rect 7142 484 7178 516
rect 7210 484 7246 516
rect 7278 484 7314 516
rect 7346 484 7382 516
rect 7414 484 7450 516
rect 7482 484 7518 516
rect 7550 484 7586 516
rect 7618 484 7654 516
rect 7686 484 7722 516
rect 7754 484 7790 516
rect 7822 484 7858 516
rect 7890 484 7926 516
rect 7958 484 7994 516
rect 8026 484 8062 516
rect 8094 484 8130 516
rect 8162 484 8198 516
rect 8230 484 8266 516
rect 8298 484 8334 516
rect 8366 484 8402 516
rect 8434 484 8470 516
rect 8502 484 8538 516
rect 8570 484 8606 516
rect 8638 484 8674 516
rect 8706 484 8742 516
rect 8774 484 8810 516
rect 8842 484 8878 516
rect 8910 484 8946 516
rect 8978 484 9014 516
rect 9046 484 9082 516
rect 9114 484 9150 516
rect 9182 484 9218 516
rect 9250 484 9286 516
rect 9318 484 9354 516
rect 9386 484 9422 516
rect 9454 484 9490 516
rect 9522 484 9558 516
rect 9590 484 9626 516
rect 9658 484 9694 516
rect 9726 484 9762 516
rect 9794 484 9830 516
rect 9862 484 9898 516
rect 9930 484 9966 516
rect 9998 484 10034 516
rect 10066 484 10076 516
rect 368 474 10076 484
rect 10296 518 10330 550
rect 10362 518 10396 550
rect 10296 482 10396 518
rect 262 317 294 327
rect 10296 450 10330 482
rect 10362 450 10396 482
rect 10296 414 10396 450
rect 10296 382 10330 414
rect 10362 382 10396 414
rect 10296 346 10396 382
rect 48 278 148 314
rect 48 246 82 278
rect 114 246 148 278
rect 48 210 148 246
rect 48 178 82 210
rect 114 178 148 210
rect 48 148 148 178
rect 10296 314 10330 346
rect 10362 314 10396 346
rect 10296 278 10396 314
rect 10296 246 10330 278
rect 10362 246 10396 278
rect 10296 210 10396 246
rect 10296 178 10330 210
rect 10362 178 10396 210
rect 10296 148 10396 178
rect 48 114 10396 148
rect 48 82 72 114
rect 104 82 140 114
rect 172 82 208 114
rect 240 82 276 114
rect 308 82 344 114
rect 376 82 412 114
rect 444 82 480 114
rect 512 82 548 114
rect 580 82 616 114
rect 648 82 684 114
rect 716 82 752 114
rect 784 82 820 114
rect 852 82 888 114
rect 920 82 956 114
rect 988 82 1024 114
rect 1056 82 1092 114
rect 1124 82 1160 114
rect 1192 82 1228 114
rect 1260 82 1296 114
rect 1328 82 1364 114
rect 1396 82 1432 114
rect 1464 82 1500 114
rect 1532 82 1568 114
rect 1600 82 1636 114
rect 1668 82 1704 114
rect 1736 82 1772 114
rect 1804 82 1840 114
rect 1872 82 1908 114
rect 1940 82 1976 114
rect 2008 82 2044 114
rect 2076 82 2112 114
rect 2144 82 2180 114
rect 2212 82 2248 114
rect 2280 82 2316 114
rect 2348 82 2384 114
rect 2416 82 2452 114
rect 2484 82 2520 114
rect 2552 82 2588 114
rect 2620 82 2656 114
rect 2688 82 2724 114
rect 2756 82 2792 114
rect 2824 82 2860 114
rect 2892 82 2928 114
rect 2960 82 2996 114
rect 3028 82 3064 114
rect 3096 82 3132 114
rect 3164 82 3200 114
rect 3232 82 3268 114
rect 3300 82 3336 114
rect 3368 82 3404 114
rect 3436 82 3472 114
rect 3504 82 3540 114
rect 3572 82 3608 114
rect 3640 82 3676 114
rect 3708 82 3744 114
rect 3776 82 3812 114
rect 3844 82 3880 114
rect 3912 82 3948 114
rect 3980 82 4016 114
rect 4048 82 4084 114
rect 4116 82 4152 114
rect 4184 82 4220 114
rect 4252 82 4288 114
rect 4320 82 4356 114
rect 4388 82 4424 114
rect 4456 82 4492 114
rect 4524 82 4560 114
rect 4592 82 4628 114
rect 4660 82 4696 114
rect 4728 82 4764 114
rect 4796 82 4832 114
rect 4864 82 4900 114
rect 4932 82 4968 114
rect 5000 82 5036 114
rect 5068 82 5104 114
rect 5136 82 5172 114
rect 5204 82 5240 114
rect 5272 82 5308 114
rect 5340 82 5376 114
rect 5408 82 5444 114
rect 5476 82 5512 114
rect 5544 82 5580 114
rect 5612 82 5648 114
rect 5680 82 5716 114
rect 5748 82 5784 114
rect 5816 82 5852 114
rect 5884 82 5920 114
rect 5952 82 5988 114
rect 6020 82 6056 114
rect 6088 82 6124 114
rect 6156 82 6192 114
rect 6224 82 6260 114
rect 6292 82 6328 114
rect 6360 82 6396 114
rect 6428 82 6464 114
rect 6496 82 6532 114
rect 6564 82 6600 114
rect 6632 82 6668 114
rect 6700 82 6736 114
rect 6768 82 6804 114
rect 6836 82 6872 114
rect 6904 82 6940 114
rect 6972 82 7008 114
rect 7040 82 7076 114
rect 7108 82 7144 114
rect 7176 82 7212 114
rect 7244 82 7280 114
rect 7312 82 7348 114
rect 7380 82 7416 114
rect 7448 82 7484 114
rect 7516 82 7552 114
rect 7584 82 7620 114
rect 7652 82 7688 114
rect 7720 82 7756 114
rect 7788 82 7824 114
rect 7856 82 7892 114
rect 7924 82 7960 114
rect 7992 82 8028 114
rect 8060 82 8096 114
rect 8128 82 8164 114
rect 8196 82 8232 114
rect 8264 82 8300 114
rect 8332 82 8368 114
rect 8400 82 8436 114
rect 8468 82 8504 114
rect 8536 82 8572 114
rect 8604 82 8640 114
rect 8672 82 8708 114
rect 8740 82 8776 114
rect 8808 82 8844 114
rect 8876 82 8912 114
rect 8944 82 8980 114
rect 9012 82 9048 114
rect 9080 82 9116 114
rect 9148 82 9184 114
rect 9216 82 9252 114
rect 9284 82 9320 114
rect 9352 82 9388 114
rect 9420 82 9456 114
rect 9488 82 9524 114
rect 9556 82 9592 114
rect 9624 82 9660 114
rect 9692 82 9728 114
rect 9760 82 9796 114
rect 9828 82 9864 114
rect 9896 82 9932 114
rect 9964 82 10000 114
rect 10032 82 10068 114
rect 10100 82 10136 114
rect 10168 82 10204 114
rect 10236 82 10272 114
rect 10304 82 10340 114
rect 10372 82 10396 114
rect 48 48 10396 82
<< labels >>
flabel metal1 368 474 10076 526 0 FreeSans 160 0 0 0 A
port 1 nsew signal bidirectional
flabel metal1 48 48 10396 148 0 FreeSans 160 0 0 0 K
port 2 nsew signal bidirectional
flabel metal1 262 317 294 683 0 FreeSans 160 0 0 0 G
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 10444 1000
string generated esd/draw.tcl from esd/DP_POLY_STI.tcl; edit those, not this file
<< end >>
