v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
B 4 -20 -30 20 30 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {VDD} 0 -27.5 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 17.5 0 0 0.15 0.15 {hcenter=true}
T {@symname} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
