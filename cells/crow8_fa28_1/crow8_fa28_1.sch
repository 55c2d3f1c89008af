v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -170 20 -130 {lab=p2}
N -60 -200 -20 -200 {lab=B}
N 20 -270 20 -230 {lab=VDD}
N 20 -200 60 -200 {lab=VDD}
N 220 -170 220 -130 {lab=cob}
N 140 -200 180 -200 {lab=A}
N 220 -270 220 -230 {lab=p2}
N 220 -200 260 -200 {lab=VDD}
N 420 -170 420 -130 {lab=cob}
N 340 -200 380 -200 {lab=CI}
N 420 -270 420 -230 {lab=p1}
N 420 -200 460 -200 {lab=VDD}
N 620 -170 620 -130 {lab=p1}
N 540 -200 580 -200 {lab=A}
N 620 -270 620 -230 {lab=VDD}
N 620 -200 660 -200 {lab=VDD}
N 820 -170 820 -130 {lab=p1}
N 740 -200 780 -200 {lab=B}
N 820 -270 820 -230 {lab=VDD}
N 820 -200 860 -200 {lab=VDD}
N 1020 -170 1020 -130 {lab=p3}
N 940 -200 980 -200 {lab=B}
N 1020 -270 1020 -230 {lab=VDD}
N 1020 -200 1060 -200 {lab=VDD}
N 1220 -170 1220 -130 {lab=p3}
N 1140 -200 1180 -200 {lab=A}
N 1220 -270 1220 -230 {lab=VDD}
N 1220 -200 1260 -200 {lab=VDD}
N 1420 -170 1420 -130 {lab=p3}
N 1340 -200 1380 -200 {lab=CI}
N 1420 -270 1420 -230 {lab=VDD}
N 1420 -200 1460 -200 {lab=VDD}
N 1620 -170 1620 -130 {lab=sb}
N 1540 -200 1580 -200 {lab=cob}
N 1620 -270 1620 -230 {lab=p3}
N 1620 -200 1660 -200 {lab=VDD}
N 1820 -170 1820 -130 {lab=sb}
N 1740 -200 1780 -200 {lab=A}
N 1820 -270 1820 -230 {lab=p4}
N 1820 -200 1860 -200 {lab=VDD}
N 2020 -170 2020 -130 {lab=p4}
N 1940 -200 1980 -200 {lab=CI}
N 2020 -270 2020 -230 {lab=p5}
N 2020 -200 2060 -200 {lab=VDD}
N 2220 -170 2220 -130 {lab=p5}
N 2140 -200 2180 -200 {lab=B}
N 2220 -270 2220 -230 {lab=VDD}
N 2220 -200 2260 -200 {lab=VDD}
N 2420 -170 2420 -130 {lab=CO}
N 2340 -200 2380 -200 {lab=cob}
N 2420 -270 2420 -230 {lab=VDD}
N 2420 -200 2460 -200 {lab=VDD}
N 2620 -170 2620 -130 {lab=S}
N 2540 -200 2580 -200 {lab=sb}
N 2620 -270 2620 -230 {lab=VDD}
N 2620 -200 2660 -200 {lab=VDD}
N 20 130 20 170 {lab=n2}
N -60 200 -20 200 {lab=B}
N 20 230 20 270 {lab=VSS}
N 20 200 60 200 {lab=VSS}
N 220 130 220 170 {lab=cob}
N 140 200 180 200 {lab=A}
N 220 230 220 270 {lab=n2}
N 220 200 260 200 {lab=VSS}
N 420 130 420 170 {lab=cob}
N 340 200 380 200 {lab=CI}
N 420 230 420 270 {lab=n1}
N 420 200 460 200 {lab=VSS}
N 620 130 620 170 {lab=n1}
N 540 200 580 200 {lab=A}
N 620 230 620 270 {lab=VSS}
N 620 200 660 200 {lab=VSS}
N 820 130 820 170 {lab=n1}
N 740 200 780 200 {lab=B}
N 820 230 820 270 {lab=VSS}
N 820 200 860 200 {lab=VSS}
N 1020 130 1020 170 {lab=n3}
N 940 200 980 200 {lab=B}
N 1020 230 1020 270 {lab=VSS}
N 1020 200 1060 200 {lab=VSS}
N 1220 130 1220 170 {lab=n3}
N 1140 200 1180 200 {lab=A}
N 1220 230 1220 270 {lab=VSS}
N 1220 200 1260 200 {lab=VSS}
N 1420 130 1420 170 {lab=n3}
N 1340 200 1380 200 {lab=CI}
N 1420 230 1420 270 {lab=VSS}
N 1420 200 1460 200 {lab=VSS}
N 1620 130 1620 170 {lab=sb}
N 1540 200 1580 200 {lab=cob}
N 1620 230 1620 270 {lab=n3}
N 1620 200 1660 200 {lab=VSS}
N 1820 130 1820 170 {lab=sb}
N 1740 200 1780 200 {lab=A}
N 1820 230 1820 270 {lab=n4}
N 1820 200 1860 200 {lab=VSS}
N 2020 130 2020 170 {lab=n4}
N 1940 200 1980 200 {lab=CI}
N 2020 230 2020 270 {lab=n5}
N 2020 200 2060 200 {lab=VSS}
N 2220 130 2220 170 {lab=n5}
N 2140 200 2180 200 {lab=B}
N 2220 230 2220 270 {lab=VSS}
N 2220 200 2260 200 {lab=VSS}
N 2420 130 2420 170 {lab=CO}
N 2340 200 2380 200 {lab=cob}
N 2420 230 2420 270 {lab=VSS}
N 2420 200 2460 200 {lab=VSS}
N 2620 130 2620 170 {lab=S}
N 2540 200 2580 200 {lab=sb}
N 2620 230 2620 270 {lab=VSS}
N 2620 200 2660 200 {lab=VSS}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=p2}
C {lab_pin.sym} -60 -200 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -200 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -130 0 0 {name=l5 sig_type=std_logic lab=cob}
C {lab_pin.sym} 140 -200 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -270 0 0 {name=l7 sig_type=std_logic lab=p2}
C {lab_pin.sym} 260 -200 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -130 0 0 {name=l9 sig_type=std_logic lab=cob}
C {lab_pin.sym} 340 -200 0 0 {name=l10 sig_type=std_logic lab=CI}
C {lab_pin.sym} 420 -270 0 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} 460 -200 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -130 0 0 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 540 -200 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 -270 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -200 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -130 0 0 {name=l17 sig_type=std_logic lab=p1}
C {lab_pin.sym} 740 -200 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 -270 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -200 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -130 0 0 {name=l21 sig_type=std_logic lab=p3}
C {lab_pin.sym} 940 -200 0 0 {name=l22 sig_type=std_logic lab=B}
C {lab_pin.sym} 1020 -270 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -200 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -130 0 0 {name=l25 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1140 -200 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 -270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -200 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -130 0 0 {name=l29 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1340 -200 0 0 {name=l30 sig_type=std_logic lab=CI}
C {lab_pin.sym} 1420 -270 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -200 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -130 0 0 {name=l33 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1540 -200 0 0 {name=l34 sig_type=std_logic lab=cob}
C {lab_pin.sym} 1620 -270 0 0 {name=l35 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1660 -200 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -130 0 0 {name=l37 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1740 -200 0 0 {name=l38 sig_type=std_logic lab=A}
C {lab_pin.sym} 1820 -270 0 0 {name=l39 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1860 -200 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -130 0 0 {name=l41 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1940 -200 0 0 {name=l42 sig_type=std_logic lab=CI}
C {lab_pin.sym} 2020 -270 0 0 {name=l43 sig_type=std_logic lab=p5}
C {lab_pin.sym} 2060 -200 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -130 0 0 {name=l45 sig_type=std_logic lab=p5}
C {lab_pin.sym} 2140 -200 0 0 {name=l46 sig_type=std_logic lab=B}
C {lab_pin.sym} 2220 -270 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 -200 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -130 0 0 {name=l49 sig_type=std_logic lab=CO}
C {lab_pin.sym} 2340 -200 0 0 {name=l50 sig_type=std_logic lab=cob}
C {lab_pin.sym} 2420 -270 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2460 -200 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -130 0 0 {name=l53 sig_type=std_logic lab=S}
C {lab_pin.sym} 2540 -200 0 0 {name=l54 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2620 -270 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 -200 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l57 sig_type=std_logic lab=n2}
C {lab_pin.sym} -60 200 0 0 {name=l58 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 270 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 200 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 130 0 0 {name=l61 sig_type=std_logic lab=cob}
C {lab_pin.sym} 140 200 0 0 {name=l62 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 270 0 0 {name=l63 sig_type=std_logic lab=n2}
C {lab_pin.sym} 260 200 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 130 0 0 {name=l65 sig_type=std_logic lab=cob}
C {lab_pin.sym} 340 200 0 0 {name=l66 sig_type=std_logic lab=CI}
C {lab_pin.sym} 420 270 0 0 {name=l67 sig_type=std_logic lab=n1}
C {lab_pin.sym} 460 200 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 130 0 0 {name=l69 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 200 0 0 {name=l70 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 270 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 200 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 130 0 0 {name=l73 sig_type=std_logic lab=n1}
C {lab_pin.sym} 740 200 0 0 {name=l74 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 270 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 200 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 130 0 0 {name=l77 sig_type=std_logic lab=n3}
C {lab_pin.sym} 940 200 0 0 {name=l78 sig_type=std_logic lab=B}
C {lab_pin.sym} 1020 270 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 130 0 0 {name=l81 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1140 200 0 0 {name=l82 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 270 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 200 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 130 0 0 {name=l85 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1340 200 0 0 {name=l86 sig_type=std_logic lab=CI}
C {lab_pin.sym} 1420 270 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 200 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 130 0 0 {name=l89 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1540 200 0 0 {name=l90 sig_type=std_logic lab=cob}
C {lab_pin.sym} 1620 270 0 0 {name=l91 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1660 200 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 130 0 0 {name=l93 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1740 200 0 0 {name=l94 sig_type=std_logic lab=A}
C {lab_pin.sym} 1820 270 0 0 {name=l95 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1860 200 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 130 0 0 {name=l97 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1940 200 0 0 {name=l98 sig_type=std_logic lab=CI}
C {lab_pin.sym} 2020 270 0 0 {name=l99 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2060 200 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 130 0 0 {name=l101 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2140 200 0 0 {name=l102 sig_type=std_logic lab=B}
C {lab_pin.sym} 2220 270 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 200 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 130 0 0 {name=l105 sig_type=std_logic lab=CO}
C {lab_pin.sym} 2340 200 0 0 {name=l106 sig_type=std_logic lab=cob}
C {lab_pin.sym} 2420 270 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 200 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 130 0 0 {name=l109 sig_type=std_logic lab=S}
C {lab_pin.sym} 2540 200 0 0 {name=l110 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2620 270 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 200 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -200 0 0 0 {name=p2 lab=B}
C {ipin.sym} -200 40 0 0 {name=p3 lab=CI}
C {opin.sym} 2900 -20 0 0 {name=p4 lab=S}
C {opin.sym} 2900 20 0 0 {name=p5 lab=CO}
C {iopin.sym} -200 -320 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 320 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP5
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP4
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP3
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MP7
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP6
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MP8
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MP9
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MP10
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MP11
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MP12
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MP13
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MP14
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN5
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN7
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN8
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN9
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN10
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MN11
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MN12
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MN13
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MN14
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
