magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797724800
<< nwell >>
rect -62 324 446 734
<< ndiff >>
rect 99 54 207 164
rect 207 54 363 202
<< pdiff >>
rect 99 386 207 554
rect 207 386 363 610
<< poly >>
rect 167 18 193 590
rect 18 296 193 356
rect 269 18 295 646
rect 230 296 295 356
<< ndiffc >>
rect 113 74 145 106
rect 215 74 247 106
rect 317 74 349 106
rect 317 142 349 174
<< pdiffc >>
rect 113 400 145 432
rect 113 468 145 500
rect 215 400 247 432
rect 215 468 247 500
rect 317 400 349 432
rect 317 468 349 500
rect 317 536 349 568
<< polycont >>
rect 32 310 64 342
rect 244 310 276 342
<< metal1 >>
rect 0 -28 384 28
rect 0 644 384 700
rect 19 231 77 441
rect 113 64 145 510
rect 113 300 276 352
rect 213 0 249 116
rect 213 390 249 672
rect 317 64 349 578
rect 307 147 365 189
rect 307 399 365 441
rect 307 483 365 525
<< labels >>
flabel metal1 s 48 336 48 336 0 FreeSans 40 0 0 0 A
port 1 nsew signal input
flabel metal1 s 336 168 336 168 0 FreeSans 40 0 0 0 X
port 2 nsew signal output
flabel metal1 s 192 672 192 672 0 FreeSans 40 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 s 192 0 192 0 0 FreeSans 40 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 672
string MASKHINTS_PSD -36 324 420 672
<< end >>
