v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 0 -60 0 {lab=A}
N -60 -60 -60 0 {lab=A}
N -60 0 -60 60 {lab=A}
N -60 -60 -20 -60 {lab=A}
N -60 60 -20 60 {lab=A}
N 20 -30 20 0 {lab=mid}
N 20 0 20 30 {lab=mid}
N 20 0 100 0 {lab=mid}
N 100 -60 100 0 {lab=mid}
N 100 0 100 60 {lab=mid}
N 100 -60 140 -60 {lab=mid}
N 100 60 140 60 {lab=mid}
N 180 -30 180 0 {lab=X}
N 180 0 180 30 {lab=X}
N 180 0 260 0 {lab=X}
N 20 -120 20 -90 {lab=VDD}
N 20 -120 180 -120 {lab=VDD}
N 180 -120 180 -90 {lab=VDD}
N 20 -60 60 -60 {lab=VDD}
N 180 -60 220 -60 {lab=VDD}
N 20 90 20 120 {lab=VSS}
N 20 120 180 120 {lab=VSS}
N 180 90 180 120 {lab=VSS}
N 20 60 60 60 {lab=VSS}
N 180 60 220 60 {lab=VSS}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {opin.sym} 260 0 0 0 {name=p2 lab=X}
C {iopin.sym} 20 -120 3 0 {name=p3 lab=VDD}
C {iopin.sym} 20 120 1 0 {name=p4 lab=VSS}
C {lab_pin.sym} 60 -60 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 60 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -60 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 60 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 0 2 0 {name=l5 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 0 0 {name=MP2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MN2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
