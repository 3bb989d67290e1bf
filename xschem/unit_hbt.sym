v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 0 -70 0 -50 {}
L 4 -60 0 -40 0 {}
L 4 0 50 0 70 {}
L 4 40 0 60 0 {}
L 4 30 50 30 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=c dir=inout sim_pinnumber=1}
B 5 -62.5 -2.5 -57.5 2.5 {name=b dir=in sim_pinnumber=2}
B 5 -2.5 67.5 2.5 72.5 {name=e dir=inout sim_pinnumber=3}
B 5 57.5 -2.5 62.5 2.5 {name=vss dir=inout sim_pinnumber=4}
B 5 27.5 67.5 32.5 72.5 {name=sub dir=inout sim_pinnumber=5}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 45 -65 0 0 0.2 0.2 {}
T {c} 5 -47.5 0 0 0.2 0.2 {}
T {b} -35 -12.5 0 0 0.2 0.2 {}
T {e} 5 32.5 0 0 0.2 0.2 {}
T {vss} 35 -12.5 0 1 0.2 0.2 {}
T {sub} 35 32.5 0 1 0.2 0.2 {}
