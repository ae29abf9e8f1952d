magic
tech ihp-sg13g2
timestamp 1797778896
<< nwell >>
rect -13 127 157 298
<< nmos >>
rect 59 27 72 96
<< pmos >>
rect 59 158 73 267
<< ndiff >>
rect 25 87 59 96
rect 25 71 32 87
rect 48 71 59 87
rect 25 53 59 71
rect 25 37 32 53
rect 48 37 59 53
rect 25 27 59 37
rect 72 87 107 96
rect 72 71 84 87
rect 100 71 107 87
rect 72 53 107 71
rect 72 37 84 53
rect 100 37 107 53
rect 72 27 107 37
<< pdiff >>
rect 25 250 59 267
rect 25 234 32 250
rect 48 234 59 250
rect 25 216 59 234
rect 25 200 32 216
rect 48 200 59 216
rect 25 182 59 200
rect 25 166 32 182
rect 48 166 59 182
rect 25 158 59 166
rect 73 250 107 267
rect 73 234 84 250
rect 100 234 107 250
rect 73 216 107 234
rect 73 200 84 216
rect 100 200 107 216
rect 73 182 107 200
rect 73 166 84 182
rect 100 166 107 182
rect 73 158 107 166
<< ndiffc >>
rect 32 71 48 87
rect 32 37 48 53
rect 84 71 100 87
rect 84 37 100 53
<< pdiffc >>
rect 32 234 48 250
rect 32 200 48 216
rect 32 166 48 182
rect 84 234 100 250
rect 84 200 100 216
rect 84 166 100 182
<< poly >>
rect 59 267 73 285
rect 59 138 73 158
rect 42 131 73 138
rect 42 115 49 131
rect 65 127 73 131
rect 65 115 72 127
rect 42 108 72 115
rect 59 96 72 108
rect 59 9 72 27
<< polycont >>
rect 49 115 65 131
<< metal1 >>
rect 0 280 144 308
rect 32 250 48 280
rect 32 216 48 234
rect 32 182 48 200
rect 32 161 48 166
rect 84 250 108 255
rect 100 234 108 250
rect 84 216 108 234
rect 100 200 108 216
rect 84 182 108 200
rect 100 166 108 182
rect 84 142 108 166
rect 20 131 65 136
rect 20 115 49 131
rect 20 110 65 115
rect 84 110 131 142
rect 32 87 48 92
rect 32 53 48 71
rect 32 14 48 37
rect 84 87 108 110
rect 100 71 108 87
rect 84 53 108 71
rect 100 37 108 53
rect 84 32 108 37
rect 0 -14 144 14
<< labels >>
flabel metal1 20 110 65 136 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 84 32 108 255 0 FreeSans 80 0 0 0 Y
port 2 nsew signal output
flabel metal1 108 110 131 142 0 FreeSans 80 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 280 144 308 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -14 144 14 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 144 294
string generated cells/draw.tcl from tech/template.tcl; edit those, not this file
string LEFclass CORE
string LEFsite crest7
string LEFsymmetry X Y
string MASKHINTS_PSD 0 127 144 310
<< end >>
