magic
tech ihp-sg13g2
timestamp 1797757890
<< nwell >>
rect -13 127 109 298
<< psubdiff >>
rect 30 86 66 93
rect 30 70 40 86
rect 56 70 66 86
rect 30 52 66 70
rect 30 36 40 52
rect 56 36 66 52
rect 30 27 66 36
<< nsubdiff >>
rect 30 255 66 267
rect 30 239 40 255
rect 56 239 66 255
rect 30 221 66 239
rect 30 205 40 221
rect 56 205 66 221
rect 30 187 66 205
rect 30 171 40 187
rect 56 171 66 187
rect 30 164 66 171
<< psubdiffcont >>
rect 40 70 56 86
rect 40 36 56 52
<< nsubdiffcont >>
rect 40 239 56 255
rect 40 205 56 221
rect 40 171 56 187
<< metal1 >>
rect 0 280 96 308
rect 40 255 56 280
rect 40 221 56 239
rect 40 187 56 205
rect 40 166 56 171
rect 40 86 56 91
rect 40 52 56 70
rect 40 14 56 36
rect 0 -14 96 14
<< labels >>
flabel metal1 0 280 96 308 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 -14 96 14 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 294
string generated cells/draw.tcl from tech/template.tcl; edit those, not this file
string LEFclass CORE
string LEFsite crest7
string LEFsymmetry X Y
<< end >>
