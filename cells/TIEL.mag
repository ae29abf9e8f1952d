magic
tech ihp-sg13g2
timestamp 1797757890
<< nwell >>
rect -13 127 205 298
<< nmos >>
rect 51 27 64 69
rect 102 27 115 69
<< pmos >>
rect 102 217 116 267
<< ndiff >>
rect 15 53 51 69
rect 15 37 22 53
rect 38 37 51 53
rect 15 27 51 37
rect 64 53 102 69
rect 64 37 75 53
rect 91 37 102 53
rect 64 27 102 37
rect 115 53 150 69
rect 115 37 127 53
rect 143 37 150 53
rect 115 27 150 37
<< pdiff >>
rect 68 249 102 267
rect 68 233 75 249
rect 91 233 102 249
rect 68 217 102 233
rect 116 249 150 267
rect 116 233 127 249
rect 143 233 150 249
rect 116 217 150 233
<< ndiffc >>
rect 22 37 38 53
rect 75 37 91 53
rect 127 37 143 53
<< pdiffc >>
rect 75 233 91 249
rect 127 233 143 249
<< poly >>
rect 102 267 116 285
rect 102 138 116 217
rect 51 131 81 138
rect 51 115 58 131
rect 74 115 81 131
rect 51 108 81 115
rect 102 131 150 138
rect 102 115 127 131
rect 143 115 150 131
rect 102 108 150 115
rect 51 69 64 108
rect 102 69 115 108
rect 51 9 64 27
rect 102 9 115 27
<< polycont >>
rect 58 115 74 131
rect 127 115 143 131
<< metal1 >>
rect 0 280 192 308
rect 19 53 40 255
rect 75 249 91 280
rect 75 228 91 233
rect 127 249 143 254
rect 127 185 143 233
rect 58 161 143 185
rect 58 131 74 161
rect 58 110 74 115
rect 127 131 143 136
rect 19 37 22 53
rect 38 37 40 53
rect 19 32 40 37
rect 75 53 91 58
rect 75 14 91 37
rect 127 53 143 115
rect 127 32 143 37
rect 0 -14 192 14
<< labels >>
flabel metal1 19 32 40 255 0 FreeSans 80 0 0 0 Y
port 1 nsew signal output
flabel metal1 0 280 192 308 0 FreeSans 80 0 0 0 VDD
port 2 nsew power bidirectional
flabel metal1 0 -14 192 14 0 FreeSans 80 0 0 0 VSS
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 294
string generated cells/draw.tcl from tech/template.tcl; edit those, not this file
string LEFclass CORE
string LEFsite crest7
string LEFsymmetry X Y
string MASKHINTS_PSD 0 127 192 310
<< end >>
