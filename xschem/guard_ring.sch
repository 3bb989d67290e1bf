v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The ring holds no device. Its p+ ring ties the substrate to vss, and the
n-well ring, when the point has one (meltap_sizes well 1), ties the well to vcc.} 80 -200 0 0 0.3 0.3 {}
C {iopin.sym} 100 -60 0 0 {name=p1 lab=vss}
C {iopin.sym} 100 -20 0 0 {name=p2 lab=vcc
lvs_ignore="tcleval([expr \{[dict get $meltap_sizes well] ? \{false\} : \{true\}\}])"
}
