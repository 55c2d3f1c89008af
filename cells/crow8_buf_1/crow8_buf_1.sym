v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -30 0 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
B 4 -30 -30 30 30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=X dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {A} -27.5 -5 0 0 0.15 0.15 {}
T {X} 27.5 -5 0 1 0.15 0.15 {}
T {VDD} 0 -27.5 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 17.5 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
