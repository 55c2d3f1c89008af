v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -60 -60 -30 {lab=VDD}
N -60 30 -60 60 {lab=well}
N 60 -60 60 -30 {lab=VSS}
N 60 30 60 60 {lab=sub!}
C {iopin.sym} -60 -60 3 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -60 3 0 {name=p2 lab=VSS}
C {lab_pin.sym} -60 60 0 0 {name=l1 sig_type=std_logic lab=well}
C {sg13g2_pr/sub.sym} 60 60 0 0 {name=l2 lab=sub!}
C {sg13g2_pr/ntap1.sym} -60 0 0 0 {name=Rwell
model=ntap1
spiceprefix=X
w=0.54e-6
l=0.64e-6
}
C {sg13g2_pr/ptap1.sym} 60 0 0 0 {name=Rsub
model=ptap1
spiceprefix=X
w=0.54e-6
l=0.64e-6
}
