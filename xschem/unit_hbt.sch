v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizes come from the Tcl dict meltap_sizes, which scripts/tile_schematic.tcl
sets from meltap::unit_hbt::geometry for one point.
The npn13G2 and rppd carry their own lvs_format, because the kit's KLayout LVS
deck reads Nx=4 where the symbol writes m=4, and cannot parse the rppd value.} 80 -280 0 0 0.3 0.3 {}
N 320 -100 320 -30 {lab=c}
N 120 0 170 0 {lab=b}
N 230 0 280 0 {lab=bi}
N 320 0 360 0 {lab=sub}
N 520 -30 520 0 {lab=vss}
N 520 60 520 90 {lab=sub}
N 320 30 320 60 {lab=ei}
N 320 60 320 80 {lab=ei}
N 320 60 440 60 {lab=ei}
N 440 60 440 80 {lab=ei}
N 320 140 320 170 {lab=e}
N 320 170 440 170 {lab=e}
N 440 140 440 170 {lab=e}
N 320 170 320 210 {lab=e}
C {iopin.sym} 320 -100 3 0 {name=p1 lab=c}
C {ipin.sym} 120 0 0 0 {name=p2 lab=b}
C {iopin.sym} 320 210 1 0 {name=p3 lab=e}
C {iopin.sym} 520 -30 3 0 {name=p4 lab=vss}
C {lab_pin.sym} 360 0 2 0 {name=p7 lab=sub}
C {iopin.sym} 520 90 1 0 {name=p8 lab=sub}
C {lab_wire.sym} 260 0 0 0 {name=p5 lab=bi}
C {lab_wire.sym} 380 60 0 0 {name=p6 lab=ei}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx="tcleval([dict get $meltap_sizes emitters])"
lvs_format="Q@name @pinlist @model le=900e-9 we=70.0n Nx=@Nx"
}
C {sg13g2_pr/rppd.sym} 200 0 3 0 {name=RS
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes stopper_w]u)"
l="tcleval([dict get $meltap_sizes stopper_l]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 320 110 0 0 {name=RE
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes ballast_w]u)"
l="tcleval([dict get $meltap_sizes ballast_l]u)"
model=rppd
body=sub
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 440 110 2 0 {name=CB
model=cap_cmim
w="tcleval([dict get $meltap_sizes bypass_side]u)"
l="tcleval([dict get $meltap_sizes bypass_side]u)"
m=1
spiceprefix=X
spice_ignore="tcleval([expr \{[dict get $meltap_sizes bypass_side] == 0\}])"
}
C {sg13g2_pr/ptap1.sym} 520 30 0 0 {name=RT
model=ptap1
spiceprefix=X
w="tcleval([dict get $meltap_sizes tap_w]e-6)"
l="tcleval([dict get $meltap_sizes tap_l]e-6)"
}
