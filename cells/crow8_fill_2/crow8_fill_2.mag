magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797724800
<< nwell >>
rect -62 324 254 734
<< metal1 >>
rect 0 -28 192 28
rect 0 644 192 700
<< labels >>
flabel metal1 s 96 672 96 672 0 FreeSans 40 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 s 96 0 96 0 0 FreeSans 40 0 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 672
string MASKHINTS_PSD -36 324 228 672
<< end >>
