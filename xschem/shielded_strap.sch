v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The strap and its shields are drawn metal alone, so the schematic holds no device.
The strap runs from end to end as one net, and the shields, their ties and the
plane below form vss.} 80 -200 0 0 0.3 0.3 {}
C {iopin.sym} 100 -60 0 0 {name=p1 lab=strap}
C {iopin.sym} 100 -20 0 0 {name=p2 lab=vss}
