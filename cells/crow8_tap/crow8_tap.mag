magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797724800
<< nwell >>
rect -62 324 254 734
<< nsubdiff >>
rect 42 464 150 592
<< psubdiff >>
rect 42 45 150 173
<< nsubdiffcont >>
rect 80 478 112 510
rect 80 546 112 578
<< psubdiffcont >>
rect 80 59 112 91
rect 80 127 112 159
<< metal1 >>
rect 0 -28 192 28
rect 0 644 192 700
rect 70 468 122 672
rect 70 0 122 169
<< labels >>
flabel metal1 s 96 672 96 672 0 FreeSans 40 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 s 96 0 96 0 0 FreeSans 40 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 672
string MASKHINTS_PSD -36 324 36 672 156 324 228 672 36 324 156 458 36 598 156 672
<< end >>
