v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 0 70 0 90 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ca dir=inout sim_pinnumber=1}
B 5 -82.5 -2.5 -77.5 2.5 {name=ba dir=in sim_pinnumber=2}
B 5 -82.5 37.5 -77.5 42.5 {name=ea dir=inout sim_pinnumber=3}
B 5 77.5 -42.5 82.5 -37.5 {name=cb dir=inout sim_pinnumber=4}
B 5 77.5 -2.5 82.5 2.5 {name=bb dir=in sim_pinnumber=5}
B 5 77.5 37.5 82.5 42.5 {name=eb dir=inout sim_pinnumber=6}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout sim_pinnumber=7}
T {@symname} 0 -60 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -85 0 0 0.2 0.2 {}
T {ca} -55 -47.5 0 0 0.2 0.2 {}
T {ba} -55 -7.5 0 0 0.2 0.2 {}
T {ea} -55 32.5 0 0 0.2 0.2 {}
T {cb} 55 -47.5 0 1 0.2 0.2 {}
T {bb} 55 -7.5 0 1 0.2 0.2 {}
T {eb} 55 32.5 0 1 0.2 0.2 {}
T {vss} 5 52.5 0 0 0.2 0.2 {}
