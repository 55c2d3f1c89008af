magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797724800
<< nwell >>
rect -62 324 1694 734
<< ndiff >>
rect 21 54 1538 202
<< pdiff >>
rect 21 386 343 610
rect 385 386 1538 610
<< poly >>
rect 111 18 137 646
rect 227 18 253 646
rect 475 18 501 646
rect 1342 18 1368 646
rect 1444 18 1470 646
rect 629 18 655 276
rect 629 312 655 646
rect 772 18 798 264
rect 772 238 860 264
rect 834 238 860 338
rect 834 312 1086 338
rect 1060 238 1086 338
rect 1060 238 1215 264
rect 1189 18 1215 264
rect 896 312 922 646
rect 998 312 1024 646
rect 896 18 922 264
rect 998 18 1024 264
rect 896 238 1024 264
rect 772 312 798 646
rect 1189 312 1215 646
rect 94 216 154 276
rect 210 312 270 372
rect 458 312 518 372
rect 612 216 672 276
rect 612 312 672 372
rect 738 312 798 372
rect 896 216 956 276
rect 1172 216 1232 276
rect 1189 312 1249 372
rect 1325 312 1385 372
rect 1410 216 1470 276
<< ndiffc >>
rect 35 76 67 108
rect 173 76 205 108
rect 297 76 329 108
rect 545 76 577 108
rect 718 76 750 108
rect 831 76 863 108
rect 944 76 976 108
rect 1057 76 1089 108
rect 1271 76 1303 108
rect 1390 76 1422 108
rect 1492 76 1524 108
<< pdiffc >>
rect 35 564 67 596
rect 173 564 205 596
rect 297 564 329 596
rect 399 564 431 596
rect 545 564 577 596
rect 718 564 750 596
rect 831 564 863 596
rect 944 564 976 596
rect 1057 564 1089 596
rect 1271 564 1303 596
rect 1390 564 1422 596
rect 1492 564 1524 596
<< polycont >>
rect 108 230 140 262
rect 224 326 256 358
rect 472 326 504 358
rect 626 230 658 262
rect 626 326 658 358
rect 752 326 784 358
rect 910 230 942 262
rect 1186 230 1218 262
rect 1203 326 1235 358
rect 1339 326 1371 358
rect 1424 230 1456 262
<< metal1 >>
rect 0 -28 1632 28
rect 0 644 1632 700
rect 173 0 205 108
rect 163 76 215 108
rect 173 554 205 672
rect 1390 0 1422 108
rect 1380 76 1432 108
rect 1390 554 1422 672
rect 35 66 67 606
rect 297 66 329 606
rect 545 66 577 606
rect 1492 66 1524 606
rect 705 71 763 113
rect 705 559 763 601
rect 697 64 771 113
rect 697 559 771 608
rect 818 71 876 113
rect 818 559 876 601
rect 810 64 884 113
rect 810 559 884 608
rect 931 71 989 113
rect 931 559 989 601
rect 923 64 997 113
rect 923 559 997 608
rect 1044 71 1102 113
rect 1044 559 1102 601
rect 1036 64 1110 113
rect 1036 559 1110 608
rect 1258 71 1316 113
rect 1258 559 1316 601
rect 1250 64 1324 113
rect 1250 559 1324 608
rect 1044 153 1102 195
rect 613 150 1073 182
rect 613 145 671 187
rect 103 141 145 199
rect 108 220 140 272
rect 108 150 140 262
rect 284 231 342 273
rect 613 231 671 273
rect 613 230 700 273
rect 224 316 256 368
rect 219 309 261 367
rect 219 305 261 391
rect 399 231 431 606
rect 394 309 436 367
rect 613 317 671 359
rect 613 317 700 359
rect 472 316 504 368
rect 472 326 504 440
rect 467 391 509 449
rect 561 395 1303 427
rect 752 316 784 368
rect 752 326 784 427
rect 1203 316 1235 368
rect 1203 326 1235 427
rect 900 230 952 262
rect 910 230 942 427
rect 1271 230 1303 427
rect 1424 220 1456 272
rect 1271 230 1456 262
rect 1186 220 1218 272
rect 1186 150 1218 262
rect 1186 150 1508 182
rect 931 463 989 505
rect 1339 316 1371 368
rect 960 463 1371 495
rect 1339 326 1371 495
rect 19 315 77 357
rect 403 231 461 273
rect 691 483 749 525
rect 697 525 749 559
rect 787 483 845 525
rect 810 525 845 559
rect 1171 463 1229 525
<< via1 >>
rect 714 72 754 112
rect 714 560 754 600
rect 827 72 867 112
rect 827 560 867 600
rect 940 72 980 112
rect 940 560 980 600
rect 1053 72 1093 112
rect 1053 560 1093 600
rect 1267 72 1307 112
rect 1267 560 1307 600
rect 1053 154 1093 194
rect 622 146 662 186
rect 104 150 144 190
rect 293 232 333 272
rect 622 232 662 272
rect 220 318 260 358
rect 395 318 435 358
rect 622 318 662 358
rect 468 400 508 440
rect 940 464 980 504
<< metal2 >>
rect 704 72 764 112
rect 704 560 764 600
rect 714 72 754 600
rect 817 72 877 112
rect 817 560 877 600
rect 827 72 867 600
rect 930 72 990 112
rect 930 560 990 600
rect 940 72 980 600
rect 1043 72 1103 112
rect 1043 560 1103 600
rect 1053 72 1093 600
rect 1257 72 1317 112
rect 1257 560 1317 600
rect 1267 72 1307 600
rect 1053 154 1093 194
rect 612 146 672 186
rect 94 146 672 186
rect 94 150 154 190
rect 283 232 343 272
rect 612 232 672 272
rect 283 232 672 272
rect 210 318 270 358
rect 385 318 445 358
rect 612 318 672 358
rect 210 318 672 358
rect 458 400 518 440
rect 458 400 734 440
rect 940 464 980 504
<< labels >>
flabel metal1 s 432 252 432 252 0 FreeSans 40 0 0 0 A
port 1 nsew signal input
flabel metal1 s 720 504 720 504 0 FreeSans 40 0 0 0 B
port 2 nsew signal input
flabel metal1 s 1200 504 1200 504 0 FreeSans 40 0 0 0 CI
port 3 nsew signal input
flabel metal1 s 48 336 48 336 0 FreeSans 40 0 0 0 S
port 4 nsew signal output
flabel metal1 s 816 504 816 504 0 FreeSans 40 0 0 0 CO
port 5 nsew signal output
flabel metal1 s 816 672 816 672 0 FreeSans 40 0 0 0 VDD
port 6 nsew power bidirectional
flabel metal1 s 816 0 816 0 0 FreeSans 40 0 0 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1632 672
string MASKHINTS_PSD -36 324 1668 672
<< end >>
