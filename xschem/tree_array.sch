v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The array is 4, 16 or 64 unit HBT tiles on the nets c, b, e and vss, each with its
substrate on the array's sub. One instance vector serves each swept count, and the
vectors of the other counts are left out of the netlist (meltap_sizes units).
The guard ring round the array is one ptap1 from vss to the substrate, with its area,
perimeter and resistance from meltap::guard_ring::tap_device.} 80 -300 0 0 0.3 0.3 {}
C {iopin.sym} 100 -100 0 0 {name=p1 lab=c}
C {iopin.sym} 100 -60 0 0 {name=p2 lab=b}
C {iopin.sym} 100 -20 0 0 {name=p3 lab=e}
C {iopin.sym} 100 20 0 0 {name=p4 lab=vss}
N 300 -70 300 -100 {lab=c}
N 240 0 210 0 {lab=b}
N 300 70 300 100 {lab=e}
N 360 0 390 0 {lab=vss}
N 330 70 330 100 {lab=sub}
C {lab_pin.sym} 300 -100 3 0 {name=lc4 lab=c}
C {lab_pin.sym} 210 0 0 0 {name=lb4 lab=b}
C {lab_pin.sym} 300 100 1 0 {name=le4 lab=e}
C {lab_pin.sym} 390 0 2 0 {name=lv4 lab=vss}
C {lab_pin.sym} 330 100 1 0 {name=ls4 lab=sub}
C {unit_hbt.sym} 300 0 0 0 {name=XU4[3:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes units] != 4\}])"
}
N 520 -70 520 -100 {lab=c}
N 460 0 430 0 {lab=b}
N 520 70 520 100 {lab=e}
N 580 0 610 0 {lab=vss}
N 550 70 550 100 {lab=sub}
C {lab_pin.sym} 520 -100 3 0 {name=lc16 lab=c}
C {lab_pin.sym} 430 0 0 0 {name=lb16 lab=b}
C {lab_pin.sym} 520 100 1 0 {name=le16 lab=e}
C {lab_pin.sym} 610 0 2 0 {name=lv16 lab=vss}
C {lab_pin.sym} 550 100 1 0 {name=ls16 lab=sub}
C {unit_hbt.sym} 520 0 0 0 {name=XU16[15:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes units] != 16\}])"
}
N 740 -70 740 -100 {lab=c}
N 680 0 650 0 {lab=b}
N 740 70 740 100 {lab=e}
N 800 0 830 0 {lab=vss}
N 770 70 770 100 {lab=sub}
C {lab_pin.sym} 740 -100 3 0 {name=lc64 lab=c}
C {lab_pin.sym} 650 0 0 0 {name=lb64 lab=b}
C {lab_pin.sym} 740 100 1 0 {name=le64 lab=e}
C {lab_pin.sym} 830 0 2 0 {name=lv64 lab=vss}
C {lab_pin.sym} 770 100 1 0 {name=ls64 lab=sub}
C {unit_hbt.sym} 740 0 0 0 {name=XU64[63:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes units] != 64\}])"
}
N 1000 -30 1000 0 {lab=vss}
N 1000 60 1000 90 {lab=sub}
C {lab_pin.sym} 1000 -30 0 0 {name=p5 lab=vss}
C {lab_pin.sym} 1000 90 0 0 {name=p6 lab=sub}
C {sg13g2_pr/ptap1.sym} 1000 30 0 0 {name=RT
model=ptap1
spiceprefix=X
format="@spiceprefix@name @pinlist @model R=@R"
lvs_format="R@name @pinlist @model A=@A P=@P"
R="tcleval([dict get $meltap_sizes tap_ohms])"
A="tcleval([dict get $meltap_sizes tap_area]e-12)"
P="tcleval([dict get $meltap_sizes tap_perimeter]e-6)"
}
