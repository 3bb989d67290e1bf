v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The mirror is the replica units of both halves, A and B, in 4, 8 or 16 unit HBT tiles a side,
with a dummy unit at each end of every row, its collector, base and emitter on vss. Every unit
has its substrate on the mirror's sub. One instance vector serves each side and each dummy set
at each swept replica count, and the vectors of the other counts are left out of the netlist
(meltap_sizes replicas). The guard ring round the mirror is one ptap1 from vss to the substrate,
with its area, perimeter and resistance from meltap::guard_ring::tap_device.} 80 -380 0 0 0.3 0.3 {}
C {iopin.sym} 100 -140 0 0 {name=p1 lab=ca}
C {iopin.sym} 100 -100 0 0 {name=p2 lab=ba}
C {iopin.sym} 100 -60 0 0 {name=p3 lab=ea}
C {iopin.sym} 100 -20 0 0 {name=p4 lab=cb}
C {iopin.sym} 100 20 0 0 {name=p5 lab=bb}
C {iopin.sym} 100 60 0 0 {name=p6 lab=eb}
C {iopin.sym} 100 100 0 0 {name=p7 lab=vss}
N 320 -130 320 -160 {lab=ca}
N 260 -60 230 -60 {lab=ba}
N 320 10 320 40 {lab=ea}
N 380 -60 410 -60 {lab=vss}
N 350 10 350 40 {lab=sub}
C {lab_pin.sym} 320 -160 3 0 {name=lca4 lab=ca}
C {lab_pin.sym} 230 -60 0 0 {name=lba4 lab=ba}
C {lab_pin.sym} 320 40 1 0 {name=lea4 lab=ea}
C {lab_pin.sym} 410 -60 2 0 {name=lva4 lab=vss}
C {lab_pin.sym} 350 40 1 0 {name=lsa4 lab=sub}
C {unit_hbt.sym} 320 -60 0 0 {name=XA4[3:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 4\}])"
}
N 320 130 320 100 {lab=cb}
N 260 200 230 200 {lab=bb}
N 320 270 320 300 {lab=eb}
N 380 200 410 200 {lab=vss}
N 350 270 350 300 {lab=sub}
C {lab_pin.sym} 320 100 3 0 {name=lcb4 lab=cb}
C {lab_pin.sym} 230 200 0 0 {name=lbb4 lab=bb}
C {lab_pin.sym} 320 300 1 0 {name=leb4 lab=eb}
C {lab_pin.sym} 410 200 2 0 {name=lvb4 lab=vss}
C {lab_pin.sym} 350 300 1 0 {name=lsb4 lab=sub}
C {unit_hbt.sym} 320 200 0 0 {name=XB4[3:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 4\}])"
}
N 320 390 320 360 {lab=vss}
N 260 460 230 460 {lab=vss}
N 320 530 320 560 {lab=vss}
N 380 460 410 460 {lab=vss}
N 350 530 350 560 {lab=sub}
C {lab_pin.sym} 320 360 3 0 {name=lcd4 lab=vss}
C {lab_pin.sym} 230 460 0 0 {name=lbd4 lab=vss}
C {lab_pin.sym} 320 560 1 0 {name=led4 lab=vss}
C {lab_pin.sym} 410 460 2 0 {name=lvd4 lab=vss}
C {lab_pin.sym} 350 560 1 0 {name=lsd4 lab=sub}
C {unit_hbt.sym} 320 460 0 0 {name=XD4[3:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 4\}])"
}
N 560 -130 560 -160 {lab=ca}
N 500 -60 470 -60 {lab=ba}
N 560 10 560 40 {lab=ea}
N 620 -60 650 -60 {lab=vss}
N 590 10 590 40 {lab=sub}
C {lab_pin.sym} 560 -160 3 0 {name=lca8 lab=ca}
C {lab_pin.sym} 470 -60 0 0 {name=lba8 lab=ba}
C {lab_pin.sym} 560 40 1 0 {name=lea8 lab=ea}
C {lab_pin.sym} 650 -60 2 0 {name=lva8 lab=vss}
C {lab_pin.sym} 590 40 1 0 {name=lsa8 lab=sub}
C {unit_hbt.sym} 560 -60 0 0 {name=XA8[7:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 8\}])"
}
N 560 130 560 100 {lab=cb}
N 500 200 470 200 {lab=bb}
N 560 270 560 300 {lab=eb}
N 620 200 650 200 {lab=vss}
N 590 270 590 300 {lab=sub}
C {lab_pin.sym} 560 100 3 0 {name=lcb8 lab=cb}
C {lab_pin.sym} 470 200 0 0 {name=lbb8 lab=bb}
C {lab_pin.sym} 560 300 1 0 {name=leb8 lab=eb}
C {lab_pin.sym} 650 200 2 0 {name=lvb8 lab=vss}
C {lab_pin.sym} 590 300 1 0 {name=lsb8 lab=sub}
C {unit_hbt.sym} 560 200 0 0 {name=XB8[7:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 8\}])"
}
N 560 390 560 360 {lab=vss}
N 500 460 470 460 {lab=vss}
N 560 530 560 560 {lab=vss}
N 620 460 650 460 {lab=vss}
N 590 530 590 560 {lab=sub}
C {lab_pin.sym} 560 360 3 0 {name=lcd8 lab=vss}
C {lab_pin.sym} 470 460 0 0 {name=lbd8 lab=vss}
C {lab_pin.sym} 560 560 1 0 {name=led8 lab=vss}
C {lab_pin.sym} 650 460 2 0 {name=lvd8 lab=vss}
C {lab_pin.sym} 590 560 1 0 {name=lsd8 lab=sub}
C {unit_hbt.sym} 560 460 0 0 {name=XD8[3:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 8\}])"
}
N 800 -130 800 -160 {lab=ca}
N 740 -60 710 -60 {lab=ba}
N 800 10 800 40 {lab=ea}
N 860 -60 890 -60 {lab=vss}
N 830 10 830 40 {lab=sub}
C {lab_pin.sym} 800 -160 3 0 {name=lca16 lab=ca}
C {lab_pin.sym} 710 -60 0 0 {name=lba16 lab=ba}
C {lab_pin.sym} 800 40 1 0 {name=lea16 lab=ea}
C {lab_pin.sym} 890 -60 2 0 {name=lva16 lab=vss}
C {lab_pin.sym} 830 40 1 0 {name=lsa16 lab=sub}
C {unit_hbt.sym} 800 -60 0 0 {name=XA16[15:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 16\}])"
}
N 800 130 800 100 {lab=cb}
N 740 200 710 200 {lab=bb}
N 800 270 800 300 {lab=eb}
N 860 200 890 200 {lab=vss}
N 830 270 830 300 {lab=sub}
C {lab_pin.sym} 800 100 3 0 {name=lcb16 lab=cb}
C {lab_pin.sym} 710 200 0 0 {name=lbb16 lab=bb}
C {lab_pin.sym} 800 300 1 0 {name=leb16 lab=eb}
C {lab_pin.sym} 890 200 2 0 {name=lvb16 lab=vss}
C {lab_pin.sym} 830 300 1 0 {name=lsb16 lab=sub}
C {unit_hbt.sym} 800 200 0 0 {name=XB16[15:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 16\}])"
}
N 800 390 800 360 {lab=vss}
N 740 460 710 460 {lab=vss}
N 800 530 800 560 {lab=vss}
N 860 460 890 460 {lab=vss}
N 830 530 830 560 {lab=sub}
C {lab_pin.sym} 800 360 3 0 {name=lcd16 lab=vss}
C {lab_pin.sym} 710 460 0 0 {name=lbd16 lab=vss}
C {lab_pin.sym} 800 560 1 0 {name=led16 lab=vss}
C {lab_pin.sym} 890 460 2 0 {name=lvd16 lab=vss}
C {lab_pin.sym} 830 560 1 0 {name=lsd16 lab=sub}
C {unit_hbt.sym} 800 460 0 0 {name=XD16[7:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 16\}])"
}
N 1100 170 1100 200 {lab=vss}
N 1100 260 1100 290 {lab=sub}
C {lab_pin.sym} 1100 170 0 0 {name=p8 lab=vss}
C {lab_pin.sym} 1100 290 0 0 {name=p9 lab=sub}
C {sg13g2_pr/ptap1.sym} 1100 230 0 0 {name=RT
model=ptap1
spiceprefix=X
format="@spiceprefix@name @pinlist @model R=@R"
lvs_format="R@name @pinlist @model A=@A P=@P"
R="tcleval([dict get $meltap_sizes tap_ohms])"
A="tcleval([dict get $meltap_sizes tap_area]e-12)"
P="tcleval([dict get $meltap_sizes tap_perimeter]e-6)"
}
