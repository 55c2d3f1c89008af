magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797724800
<< nwell >>
rect -62 324 350 734
<< ndiff >>
rect 101 54 263 202
<< pdiff >>
rect 101 386 263 610
<< poly >>
rect 169 18 195 276
rect 18 216 195 276
rect 169 312 195 646
rect 169 312 270 372
<< ndiffc >>
rect 115 74 147 106
rect 115 142 147 174
rect 217 74 249 106
rect 217 142 249 174
<< pdiffc >>
rect 115 400 147 432
rect 115 468 147 500
rect 115 536 147 568
rect 217 468 249 500
rect 217 536 249 568
<< polycont >>
rect 32 230 64 262
rect 224 326 256 358
<< metal1 >>
rect 0 -28 288 28
rect 0 644 288 700
rect 113 0 149 184
rect 215 458 251 672
rect 211 64 269 368
rect 113 390 149 578
rect 19 210 77 441
rect 77 390 113 441
<< labels >>
flabel metal1 s 48 336 48 336 0 FreeSans 40 0 0 0 HI
port 1 nsew signal output
flabel metal1 s 240 168 240 168 0 FreeSans 40 0 0 0 LO
port 2 nsew signal output
flabel metal1 s 144 672 144 672 0 FreeSans 40 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 s 144 0 144 0 0 FreeSans 40 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 672
string MASKHINTS_PSD -36 324 324 672
<< end >>
