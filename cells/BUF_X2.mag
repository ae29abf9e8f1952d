magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797778896
<< nwell >>
rect -26 254 506 596
<< nmos >>
rect 104 54 130 192
rect 234 54 260 192
rect 338 54 364 192
<< pmos >>
rect 104 316 132 534
rect 234 316 262 534
rect 338 316 366 534
<< ndiff >>
rect 36 174 104 192
rect 36 142 50 174
rect 82 142 104 174
rect 36 106 104 142
rect 36 74 50 106
rect 82 74 104 106
rect 36 54 104 74
rect 130 174 234 192
rect 130 142 167 174
rect 199 142 234 174
rect 130 106 234 142
rect 130 74 167 106
rect 199 74 234 106
rect 130 54 234 74
rect 260 174 338 192
rect 260 142 284 174
rect 316 142 338 174
rect 260 106 338 142
rect 260 74 284 106
rect 316 74 338 106
rect 260 54 338 74
rect 364 174 434 192
rect 364 142 388 174
rect 420 142 434 174
rect 364 106 434 142
rect 364 74 388 106
rect 420 74 434 106
rect 364 54 434 74
<< pdiff >>
rect 36 500 104 534
rect 36 468 50 500
rect 82 468 104 500
rect 36 432 104 468
rect 36 400 50 432
rect 82 400 104 432
rect 36 364 104 400
rect 36 332 50 364
rect 82 332 104 364
rect 36 316 104 332
rect 132 498 234 534
rect 132 466 167 498
rect 199 466 234 498
rect 132 316 234 466
rect 262 500 338 534
rect 262 468 284 500
rect 316 468 338 500
rect 262 432 338 468
rect 262 400 284 432
rect 316 400 338 432
rect 262 364 338 400
rect 262 332 284 364
rect 316 332 338 364
rect 262 316 338 332
rect 366 500 434 534
rect 366 468 388 500
rect 420 468 434 500
rect 366 432 434 468
rect 366 400 388 432
rect 420 400 434 432
rect 366 364 434 400
rect 366 332 388 364
rect 420 332 434 364
rect 366 316 434 332
<< ndiffc >>
rect 50 142 82 174
rect 50 74 82 106
rect 167 142 199 174
rect 167 74 199 106
rect 284 142 316 174
rect 284 74 316 106
rect 388 142 420 174
rect 388 74 420 106
<< pdiffc >>
rect 50 468 82 500
rect 50 400 82 432
rect 50 332 82 364
rect 167 466 199 498
rect 284 468 316 500
rect 284 400 316 432
rect 284 332 316 364
rect 388 468 420 500
rect 388 400 420 432
rect 388 332 420 364
<< poly >>
rect 104 534 132 570
rect 234 534 262 570
rect 338 534 366 570
rect 104 276 132 316
rect 234 302 262 316
rect 338 302 366 316
rect 200 288 366 302
rect 104 262 164 276
rect 104 230 118 262
rect 150 230 164 262
rect 200 256 214 288
rect 246 256 366 288
rect 200 242 366 256
rect 104 216 164 230
rect 104 192 130 216
rect 234 192 260 242
rect 338 192 364 242
rect 104 18 130 54
rect 234 18 260 54
rect 338 18 364 54
<< polycont >>
rect 118 230 150 262
rect 214 256 246 288
<< metal1 >>
rect 0 560 480 616
rect 50 500 82 510
rect 50 432 82 468
rect 167 498 199 560
rect 167 456 199 466
rect 284 500 332 510
rect 316 468 332 500
rect 284 432 332 468
rect 82 400 246 420
rect 50 380 246 400
rect 50 364 82 380
rect 50 174 82 332
rect 118 262 178 292
rect 150 230 178 262
rect 214 288 246 380
rect 214 246 246 256
rect 316 400 332 432
rect 284 364 332 400
rect 316 332 332 364
rect 284 284 332 332
rect 388 500 420 560
rect 388 432 420 468
rect 388 364 420 400
rect 388 322 420 332
rect 118 220 178 230
rect 284 220 358 284
rect 50 106 82 142
rect 50 64 82 74
rect 167 174 199 184
rect 167 106 199 142
rect 167 28 199 74
rect 284 174 332 220
rect 316 142 332 174
rect 284 106 332 142
rect 316 74 332 106
rect 284 64 332 74
rect 388 174 420 184
rect 388 106 420 142
rect 388 28 420 74
rect 0 -28 480 28
<< labels >>
flabel metal1 118 220 178 292 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 284 64 332 510 0 FreeSans 160 0 0 0 X
port 2 nsew signal output
flabel metal1 332 220 358 284 0 FreeSans 160 0 0 0 X
port 2 nsew signal output
flabel metal1 0 560 480 616 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -28 480 28 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 588
string generated cells/draw.tcl from tech/template.tcl; edit those, not this file
string LEFclass CORE
string LEFsite crest7
string LEFsymmetry X Y
string MASKHINTS_PSD 0 254 480 620
<< end >>
