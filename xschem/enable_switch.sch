v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizes come from the Tcl dict meltap_sizes, which scripts/tile_schematic.tcl
sets from meltap::enable_switch::geometry for one point.
MP passes vbias to bias. The rhigh RP holds its gate at vbias, and with en high
the switch MN pulls the gate down through the cascode MC, whose gate sits on vcc,
so that MN never sees more than vcc. The PMOS's n-well sits on vbias.
The NMOS bodies and the rhigh's body sit on the substrate, which the guard ring
ties to vss as one ptap1, with its area, perimeter and resistance from
meltap::guard_ring::tap_device.} 80 -380 0 0 0.3 0.3 {}
C {iopin.sym} 100 -120 0 0 {name=p1 lab=vbias}
C {iopin.sym} 100 -90 0 0 {name=p2 lab=bias}
C {iopin.sym} 100 -60 0 0 {name=p3 lab=en}
C {iopin.sym} 100 -30 0 0 {name=p4 lab=vcc}
C {iopin.sym} 100 0 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RP
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
w="tcleval([dict get $meltap_sizes pullup_w]u)"
l="tcleval([dict get $meltap_sizes pullup_l]u)"
model=rhigh
body=sub
spiceprefix=X
b=0
m=1
}
N 300 -60 300 -30 {lab=vbias}
N 300 30 300 60 {lab=gate}
C {lab_pin.sym} 300 -60 0 0 {name=l1 lab=vbias}
C {lab_pin.sym} 300 60 0 0 {name=l2 lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MP
w="tcleval([dict get $meltap_sizes pmos_w]u)"
l="tcleval([dict get $meltap_sizes pmos_l]u)"
ng="tcleval([dict get $meltap_sizes fingers])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 500 -60 500 -30 {lab=vbias}
N 500 30 500 60 {lab=bias}
N 430 0 460 0 {lab=gate}
N 500 0 540 0 {lab=vbias}
C {lab_pin.sym} 500 -60 0 0 {name=l3 lab=vbias}
C {lab_pin.sym} 500 60 0 0 {name=l4 lab=bias}
C {lab_pin.sym} 430 0 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 540 0 2 0 {name=l6 lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=MC
w="tcleval([dict get $meltap_sizes cascode_w]u)"
l="tcleval([dict get $meltap_sizes cascode_l]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 -60 700 -30 {lab=gate}
N 700 30 700 60 {lab=mid}
N 630 0 660 0 {lab=vcc}
N 700 0 740 0 {lab=sub}
C {lab_pin.sym} 700 -60 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 700 60 0 0 {name=l8 lab=mid}
C {lab_pin.sym} 630 0 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 740 0 2 0 {name=l10 lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MN
w="tcleval([dict get $meltap_sizes switch_w]u)"
l="tcleval([dict get $meltap_sizes switch_l]u)"
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 900 -60 900 -30 {lab=mid}
N 900 30 900 60 {lab=vss}
N 830 0 860 0 {lab=en}
N 900 0 940 0 {lab=sub}
C {lab_pin.sym} 900 -60 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 900 60 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 830 0 0 0 {name=l13 lab=en}
C {lab_pin.sym} 940 0 2 0 {name=l14 lab=sub}
N 1060 -60 1060 -30 {lab=vss}
N 1060 30 1060 60 {lab=sub}
C {lab_pin.sym} 1060 -60 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1060 60 0 0 {name=l16 lab=sub}
C {sg13g2_pr/ptap1.sym} 1060 0 0 0 {name=RT
model=ptap1
spiceprefix=X
format="@spiceprefix@name @pinlist @model R=@R"
lvs_format="R@name @pinlist @model A=@A P=@P"
R="tcleval([dict get $meltap_sizes tap_ohms])"
A="tcleval([dict get $meltap_sizes tap_area]e-12)"
P="tcleval([dict get $meltap_sizes tap_perimeter]e-6)"
}
