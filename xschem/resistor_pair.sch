v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizes come from the Tcl dict meltap_sizes, which scripts/tile_schematic.tcl
sets from meltap::resistor_pair::geometry for one point.
Each resistor is a chain of up to eight rppd segments, and the segments past
the point's count are left out, and every wire after the last one carries the
resistor's second port. The two dummies have both ends on vss.
Every body sits on the substrate, which the guard ring ties to vss as one ptap1,
so the kit's KLayout LVS deck keeps the dummies and compares them too.
The ptap1 takes its area, perimeter and resistance from meltap::guard_ring::tap_device.} 380 -340 0 0 0.3 0.3 {}
N 100 -60 100 -30 {lab=a1}
C {iopin.sym} 100 -60 3 0 {name=pa1 lab=a1}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RA1
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
}
N 100 30 100 50 {}
C {lab_wire.sym} 100 40 0 0 {name=la1 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 1 ? \{a2\} : \{a_1\}\}])"}
C {sg13g2_pr/rppd.sym} 100 80 0 0 {name=RA2
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
}
N 100 110 100 130 {}
C {lab_wire.sym} 100 120 0 0 {name=la2 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 2 ? \{a2\} : \{a_2\}\}])"}
C {sg13g2_pr/rppd.sym} 100 160 0 0 {name=RA3
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes segments] < 3 ? \{true\} : \{false\}\}])"
}
N 100 190 100 210 {}
C {lab_wire.sym} 100 200 0 0 {name=la3 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 3 ? \{a2\} : \{a_3\}\}])"}
C {sg13g2_pr/rppd.sym} 100 240 0 0 {name=RA4
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes segments] < 4 ? \{true\} : \{false\}\}])"
}
N 100 270 100 290 {}
C {lab_wire.sym} 100 280 0 0 {name=la4 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 4 ? \{a2\} : \{a_4\}\}])"}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=RA5
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes segments] < 5 ? \{true\} : \{false\}\}])"
}
N 100 350 100 370 {}
C {lab_wire.sym} 100 360 0 0 {name=la5 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 5 ? \{a2\} : \{a_5\}\}])"}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=RA6
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes segments] < 6 ? \{true\} : \{false\}\}])"
}
N 100 430 100 450 {}
C {lab_wire.sym} 100 440 0 0 {name=la6 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 6 ? \{a2\} : \{a_6\}\}])"}
C {sg13g2_pr/rppd.sym} 100 480 0 0 {name=RA7
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes segments] < 7 ? \{true\} : \{false\}\}])"
}
N 100 510 100 530 {}
C {lab_wire.sym} 100 520 0 0 {name=la7 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 7 ? \{a2\} : \{a_7\}\}])"}
C {sg13g2_pr/rppd.sym} 100 560 0 0 {name=RA8
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes segments] < 8 ? \{true\} : \{false\}\}])"
}
N 100 590 100 620 {lab=a2}
C {iopin.sym} 100 620 1 0 {name=pa2 lab=a2}
N 260 -60 260 -30 {lab=b1}
C {iopin.sym} 260 -60 3 0 {name=pb1 lab=b1}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RB1
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
}
N 260 30 260 50 {}
C {lab_wire.sym} 260 40 0 0 {name=lb1 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 1 ? \{b2\} : \{b_1\}\}])"}
C {sg13g2_pr/rppd.sym} 260 80 0 0 {name=RB2
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
}
N 260 110 260 130 {}
C {lab_wire.sym} 260 120 0 0 {name=lb2 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 2 ? \{b2\} : \{b_2\}\}])"}
C {sg13g2_pr/rppd.sym} 260 160 0 0 {name=RB3
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes segments] < 3 ? \{true\} : \{false\}\}])"
}
N 260 190 260 210 {}
C {lab_wire.sym} 260 200 0 0 {name=lb3 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 3 ? \{b2\} : \{b_3\}\}])"}
C {sg13g2_pr/rppd.sym} 260 240 0 0 {name=RB4
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes segments] < 4 ? \{true\} : \{false\}\}])"
}
N 260 270 260 290 {}
C {lab_wire.sym} 260 280 0 0 {name=lb4 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 4 ? \{b2\} : \{b_4\}\}])"}
C {sg13g2_pr/rppd.sym} 260 320 0 0 {name=RB5
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes segments] < 5 ? \{true\} : \{false\}\}])"
}
N 260 350 260 370 {}
C {lab_wire.sym} 260 360 0 0 {name=lb5 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 5 ? \{b2\} : \{b_5\}\}])"}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=RB6
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes segments] < 6 ? \{true\} : \{false\}\}])"
}
N 260 430 260 450 {}
C {lab_wire.sym} 260 440 0 0 {name=lb6 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 6 ? \{b2\} : \{b_6\}\}])"}
C {sg13g2_pr/rppd.sym} 260 480 0 0 {name=RB7
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes segments] < 7 ? \{true\} : \{false\}\}])"
}
N 260 510 260 530 {}
C {lab_wire.sym} 260 520 0 0 {name=lb7 lab="tcleval([expr \{[dict get $meltap_sizes segments] <= 7 ? \{b2\} : \{b_7\}\}])"}
C {sg13g2_pr/rppd.sym} 260 560 0 0 {name=RB8
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes segments] < 8 ? \{true\} : \{false\}\}])"
}
N 260 590 260 620 {lab=b2}
C {iopin.sym} 260 620 1 0 {name=pb2 lab=b2}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RD1
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
}
N 420 -60 420 -30 {lab=vss}
N 420 30 420 60 {lab=vss}
C {lab_pin.sym} 420 -60 0 0 {name=ld1t lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=ld1b lab=vss}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RD2
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes width]u)"
l="tcleval([dict get $meltap_sizes length]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
}
N 520 -60 520 -30 {lab=vss}
N 520 30 520 60 {lab=vss}
C {lab_pin.sym} 520 -60 0 0 {name=ld2t lab=vss}
C {lab_pin.sym} 520 60 0 0 {name=ld2b lab=vss}
C {iopin.sym} 420 -140 0 0 {name=pvss lab=vss}
N 620 -30 620 0 {lab=vss}
N 620 60 620 90 {lab=sub}
C {lab_pin.sym} 620 -30 0 0 {name=lt1 lab=vss}
C {lab_pin.sym} 620 90 0 0 {name=lt2 lab=sub}
C {sg13g2_pr/ptap1.sym} 620 30 0 0 {name=RT
model=ptap1
spiceprefix=X
format="@spiceprefix@name @pinlist @model R=@R"
lvs_format="R@name @pinlist @model A=@A P=@P"
R="tcleval([dict get $meltap_sizes tap_ohms])"
A="tcleval([dict get $meltap_sizes tap_area]e-12)"
P="tcleval([dict get $meltap_sizes tap_perimeter]e-6)"
}
