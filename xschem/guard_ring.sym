v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -50 -30 50 -30 {}
L 4 50 -30 50 30 {}
L 4 -50 30 50 30 {}
L 4 -50 -30 -50 30 {}
L 4 -30 30 -30 50 {}
L 4 30 30 30 50 {}
B 5 -32.5 47.5 -27.5 52.5 {name=vss dir=inout sim_pinnumber=1}
B 5 27.5 47.5 32.5 52.5 {name=vcc dir=inout sim_pinnumber=2}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 55 -45 0 0 0.2 0.2 {}
T {vss} -25 12.5 0 0 0.2 0.2 {}
T {vcc} 25 12.5 0 1 0.2 0.2 {}
