v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -60 -20 -60 {lab=LO}
N -60 60 -20 60 {lab=HI}
N 20 -30 100 -30 {lab=HI}
N 20 30 100 30 {lab=LO}
N 20 -120 20 -90 {lab=VDD}
N 20 -60 60 -60 {lab=VDD}
N 20 90 20 120 {lab=VSS}
N 20 60 60 60 {lab=VSS}
C {opin.sym} 100 -30 0 0 {name=p1 lab=HI}
C {opin.sym} 100 30 0 0 {name=p2 lab=LO}
C {iopin.sym} 20 -120 3 0 {name=p3 lab=VDD}
C {iopin.sym} 20 120 1 0 {name=p4 lab=VSS}
C {lab_pin.sym} 60 -60 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 60 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -60 0 0 {name=l3 sig_type=std_logic lab=LO}
C {lab_pin.sym} -60 60 0 0 {name=l4 sig_type=std_logic lab=HI}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
