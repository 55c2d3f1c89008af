magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797724800
<< nwell >>
rect -62 324 1694 734
<< ndiff >>
rect 21 54 661 202
rect 773 54 1611 202
<< pdiff >>
rect 21 386 661 610
rect 773 386 1611 610
<< poly >>
rect 89 18 115 646
rect 199 18 225 646
rect 261 18 287 646
rect 363 18 389 646
rect 465 18 491 646
rect 567 18 593 646
rect 841 18 867 646
rect 943 18 969 646
rect 1045 18 1071 646
rect 1147 18 1173 646
rect 1249 18 1275 646
rect 1328 18 1354 646
rect 1407 18 1433 646
rect 1517 18 1543 646
rect 103 312 163 372
rect 165 216 225 276
rect 261 216 321 276
rect 346 312 406 372
rect 448 216 508 276
rect 550 216 610 276
rect 824 216 884 276
rect 926 312 986 372
rect 1028 312 1088 372
rect 1130 312 1190 372
rect 1215 216 1275 276
rect 1311 312 1371 372
rect 1407 216 1467 276
rect 1469 312 1529 372
<< ndiffc >>
rect 35 68 67 100
rect 35 136 67 168
rect 141 68 173 100
rect 309 68 341 100
rect 411 68 443 100
rect 513 68 545 100
rect 615 68 647 100
rect 787 68 819 100
rect 889 68 921 100
rect 991 68 1023 100
rect 1093 68 1125 100
rect 1195 68 1227 100
rect 1459 68 1491 100
rect 1565 68 1597 100
rect 1565 136 1597 168
<< pdiffc >>
rect 35 400 67 432
rect 35 468 67 500
rect 35 536 67 568
rect 141 564 173 596
rect 309 564 341 596
rect 411 564 443 596
rect 513 564 545 596
rect 615 564 647 596
rect 787 564 819 596
rect 889 564 921 596
rect 991 564 1023 596
rect 1093 564 1125 596
rect 1195 564 1227 596
rect 1459 564 1491 596
rect 1565 400 1597 432
rect 1565 468 1597 500
rect 1565 536 1597 568
<< polycont >>
rect 117 326 149 358
rect 179 230 211 262
rect 275 230 307 262
rect 360 326 392 358
rect 462 230 494 262
rect 564 230 596 262
rect 838 230 870 262
rect 940 326 972 358
rect 1042 326 1074 358
rect 1144 326 1176 358
rect 1229 230 1261 262
rect 1325 326 1357 358
rect 1421 230 1453 262
rect 1483 326 1515 358
<< metal1 >>
rect 0 -28 1632 28
rect 0 644 1632 700
rect 141 0 173 110
rect 513 0 545 110
rect 787 0 819 110
rect 991 0 1023 110
rect 1459 0 1491 110
rect 141 554 173 672
rect 513 554 545 672
rect 787 554 819 672
rect 991 554 1023 672
rect 1459 554 1491 672
rect 25 68 77 120
rect 35 68 67 578
rect 19 483 77 525
rect 1555 68 1607 120
rect 1565 68 1597 578
rect 1555 483 1613 525
rect 293 64 357 121
rect 395 64 459 121
rect 599 64 663 121
rect 873 64 937 121
rect 1077 64 1141 121
rect 1185 64 1423 121
rect 293 551 357 608
rect 395 551 459 608
rect 599 551 663 608
rect 873 551 937 608
rect 1077 551 1141 608
rect 1185 551 1423 608
rect 169 157 1463 189
rect 691 147 749 189
rect 169 230 221 262
rect 179 189 211 230
rect 564 183 596 272
rect 838 183 870 272
rect 1411 189 1463 262
rect 265 230 504 262
rect 462 230 494 358
rect 462 326 982 358
rect 940 230 972 358
rect 940 230 1271 262
rect 1267 230 1325 273
rect 360 399 1357 441
rect 360 316 392 441
rect 1042 316 1074 441
rect 1325 316 1357 441
rect 103 298 163 358
rect 1130 298 1190 358
rect 1469 298 1529 358
<< via1 >>
rect 305 72 345 112
rect 407 72 447 112
rect 611 72 651 112
rect 885 72 925 112
rect 1089 72 1129 112
rect 1373 72 1413 112
rect 305 560 345 600
rect 407 560 447 600
rect 611 560 651 600
rect 885 560 925 600
rect 1089 560 1129 600
rect 1373 560 1413 600
rect 113 308 153 348
rect 1140 308 1180 348
rect 1479 308 1519 348
<< metal2 >>
rect 397 72 661 112
rect 875 72 1139 112
rect 397 560 661 600
rect 875 560 1139 600
rect 305 72 345 600
rect 295 72 355 112
rect 295 560 355 600
rect 1373 72 1413 600
rect 1363 72 1423 112
rect 1363 560 1423 600
rect 103 308 1190 348
rect 1373 308 1529 348
<< labels >>
flabel metal1 s 1296 252 1296 252 0 FreeSans 40 0 0 0 A
port 1 nsew signal input
flabel metal1 s 720 168 720 168 0 FreeSans 40 0 0 0 B
port 2 nsew signal input
flabel metal1 s 816 420 816 420 0 FreeSans 40 0 0 0 CI
port 3 nsew signal input
flabel metal1 s 1584 504 1584 504 0 FreeSans 40 0 0 0 S
port 4 nsew signal output
flabel metal1 s 48 504 48 504 0 FreeSans 40 0 0 0 CO
port 5 nsew signal output
flabel metal1 s 816 672 816 672 0 FreeSans 40 0 0 0 VDD
port 6 nsew power bidirectional
flabel metal1 s 816 0 816 0 0 FreeSans 40 0 0 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1632 672
string MASKHINTS_PSD -36 324 1668 672
<< end >>
