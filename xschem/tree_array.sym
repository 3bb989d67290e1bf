v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 0 -70 0 -50 {}
L 4 -70 0 -50 0 {}
L 4 0 50 0 70 {}
L 4 50 0 70 0 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=c dir=inout sim_pinnumber=1}
B 5 -72.5 -2.5 -67.5 2.5 {name=b dir=in sim_pinnumber=2}
B 5 -2.5 67.5 2.5 72.5 {name=e dir=inout sim_pinnumber=3}
B 5 67.5 -2.5 72.5 2.5 {name=vss dir=inout sim_pinnumber=4}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 55 -65 0 0 0.2 0.2 {}
T {c} 5 -47.5 0 0 0.2 0.2 {}
T {b} -45 -12.5 0 0 0.2 0.2 {}
T {e} 5 32.5 0 0 0.2 0.2 {}
T {vss} 45 -12.5 0 1 0.2 0.2 {}
