v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -50 -20 50 -20 {}
L 4 -50 20 50 20 {}
L 4 -50 -20 -50 20 {}
L 4 50 -20 50 20 {}
L 4 -70 0 -50 0 {}
L 4 0 20 0 40 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=strap dir=inout sim_pinnumber=1}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout sim_pinnumber=2}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 55 -35 0 0 0.2 0.2 {}
T {strap} -45 -7.5 0 0 0.15 0.15 {}
T {vss} 5 5 0 0 0.15 0.15 {}
