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
L 4 -70 -20 -50 -20 {}
L 4 50 -20 70 -20 {}
L 4 -70 20 -50 20 {}
L 4 -20 -70 -20 -50 {}
L 4 0 50 0 70 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=vbias dir=inout sim_pinnumber=1}
B 5 67.5 -22.5 72.5 -17.5 {name=bias dir=inout sim_pinnumber=2}
B 5 -72.5 17.5 -67.5 22.5 {name=en dir=in sim_pinnumber=3}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vcc dir=inout sim_pinnumber=4}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout sim_pinnumber=5}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 55 -65 0 0 0.2 0.2 {}
T {vbias} -45 -27.5 0 0 0.2 0.2 {}
T {bias} 45 -27.5 0 1 0.2 0.2 {}
T {en} -45 12.5 0 0 0.2 0.2 {}
T {vcc} -15 -45 0 0 0.2 0.2 {}
T {vss} 5 32.5 0 0 0.2 0.2 {}
