v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The p+ ring is one ptap1 from vss to the substrate, as the kit's LVS extracts it
from the substrate marker and the "sub!" text. Its area, perimeter and resistance
come from meltap::guard_ring::tap_device, so the instance writes them itself.
The n-well ring, when the point has one (meltap_sizes well 1), ties the well to vcc.} 80 -240 0 0 0.3 0.3 {}
C {iopin.sym} 100 -60 0 0 {name=p1 lab=vss}
C {iopin.sym} 100 -20 0 0 {name=p2 lab=vcc
lvs_ignore="tcleval([expr \{[dict get $meltap_sizes well] ? \{false\} : \{true\}\}])"
}
N 320 -30 320 0 {lab=vss}
N 320 60 320 90 {lab=sub}
C {lab_pin.sym} 320 -30 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 320 90 0 0 {name=p4 lab=sub}
C {sg13g2_pr/ptap1.sym} 320 30 0 0 {name=RT
model=ptap1
spiceprefix=X
format="@spiceprefix@name @pinlist @model R=@R"
lvs_format="R@name @pinlist @model A=@A P=@P"
R="tcleval([dict get $meltap_sizes tap_ohms])"
A="tcleval([dict get $meltap_sizes tap_area]e-12)"
P="tcleval([dict get $meltap_sizes tap_perimeter]e-6)"
}
