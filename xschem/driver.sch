v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Both halves of the driver, A on inp and outp, B on inn and outn. Sizes come from the
Tcl dict meltap_sizes, which scripts/driver_schematic.tcl sets from the sizing's generated dict.
Q0 and Q1 are unit HBT tiles, one instance vector per unit count, and the vectors of the other
counts are left out of the netlist (meltap_sizes units and replicas). The units' bypass runs
to ground inside each tile. Every rppd body and every unit's substrate sits on vss.
The stability network terminates each input pin in an rppd to vss and damps each base feed and
each collector with an rppd and cap_cmim to vss; a branch at zero is left out of the netlist.
R1 is an rppd in series with three straight rsil segments, R1SA and R1SB. These stand last in
this file, so that the netlist keeps every other device in its order and so the mismatch draws
of each seed.} 80 -460 0 0 0.3 0.3 {}
C {iopin.sym} 100 -200 0 0 {name=p_inp lab=inp}
C {iopin.sym} 100 -160 0 0 {name=p_inn lab=inn}
C {iopin.sym} 100 -120 0 0 {name=p_outp lab=outp}
C {iopin.sym} 100 -80 0 0 {name=p_outn lab=outn}
C {iopin.sym} 100 -40 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} 100 0 0 0 {name=p_vbias lab=vbias}
C {iopin.sym} 100 40 0 0 {name=p_en lab=en}
C {iopin.sym} 100 80 0 0 {name=p_vss lab=vss}
C {enable_switch.sym} 300 -300 0 0 {name=XEN}
C {lab_pin.sym} 230 -320 0 0 {name=l1 lab=vbias}
C {lab_pin.sym} 370 -320 2 0 {name=l2 lab=bias}
C {lab_pin.sym} 230 -280 0 0 {name=l3 lab=en}
C {lab_pin.sym} 280 -370 0 0 {name=l4 lab=vcc}
C {lab_pin.sym} 300 -230 0 0 {name=l5 lab=vss}
T {Half A} 300 60 0 0 0.4 0.4 {}
C {unit_hbt.sym} 400 250 0 0 {name=XQ0A64[63:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes units] != 64\}])"
}
C {lab_pin.sym} 400 180 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 340 250 0 0 {name=l7 lab=feed_a}
C {lab_pin.sym} 400 320 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 460 250 2 0 {name=l9 lab=vss}
C {lab_pin.sym} 430 320 2 0 {name=l10 lab=vss}
C {unit_hbt.sym} 600 250 0 0 {name=XQ0A32[31:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes units] != 32\}])"
}
C {lab_pin.sym} 600 180 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 540 250 0 0 {name=l12 lab=feed_a}
C {lab_pin.sym} 600 320 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 660 250 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 630 320 2 0 {name=l15 lab=vss}
C {unit_hbt.sym} 800 250 0 0 {name=XQ1A8[7:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 8\}])"
}
C {lab_pin.sym} 800 180 0 0 {name=l16 lab=c1_a}
C {lab_pin.sym} 740 250 0 0 {name=l17 lab=b1_a}
C {lab_pin.sym} 800 320 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 860 250 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 830 320 2 0 {name=l20 lab=vss}
C {unit_hbt.sym} 1000 250 0 0 {name=XQ1A4[3:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 4\}])"
}
C {lab_pin.sym} 1000 180 0 0 {name=l21 lab=c1_a}
C {lab_pin.sym} 940 250 0 0 {name=l22 lab=b1_a}
C {lab_pin.sym} 1000 320 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1060 250 2 0 {name=l24 lab=vss}
C {lab_pin.sym} 1030 320 2 0 {name=l25 lab=vss}
C {unit_hbt.sym} 1200 250 0 0 {name=XQ2A}
C {lab_pin.sym} 1200 180 0 0 {name=l26 lab=q2c_a}
C {lab_pin.sym} 1140 250 0 0 {name=l27 lab=x_a}
C {lab_pin.sym} 1200 320 0 0 {name=l28 lab=y_a}
C {lab_pin.sym} 1260 250 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 1230 320 2 0 {name=l30 lab=vss}
C {unit_hbt.sym} 1400 250 0 0 {name=XDA}
C {lab_pin.sym} 1400 180 0 0 {name=l31 lab=bias}
C {lab_pin.sym} 1340 250 0 0 {name=l32 lab=bias}
C {lab_pin.sym} 1400 320 0 0 {name=l33 lab=d_a}
C {lab_pin.sym} 1460 250 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 1430 320 2 0 {name=l35 lab=vss}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R1A
w="tcleval([dict get $meltap_sizes r1_w]u)"
l="tcleval([dict get $meltap_sizes r1_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 470 0 0 {name=l36 lab=bias}
C {lab_pin.sym} 400 530 0 0 {name=l37 lab=r1_a}
C {sg13g2_pr/rppd.sym} 500 500 0 0 {name=RCA
w="tcleval([dict get $meltap_sizes collector_w]u)"
l="tcleval([dict get $meltap_sizes collector_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 470 0 0 {name=l38 lab=x_a}
C {lab_pin.sym} 500 530 0 0 {name=l39 lab=c1_a}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=RQ2A[1:0]
w="tcleval([dict get $meltap_sizes q2_feed_w]u)"
l="tcleval([dict get $meltap_sizes q2_feed_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 470 0 0 {name=l40 lab=d_a,f_a}
C {lab_pin.sym} 600 530 0 0 {name=l41 lab=f_a,q2c_a}
C {sg13g2_pr/rppd.sym} 700 500 0 0 {name=R2A
w="tcleval([dict get $meltap_sizes r2_w]u)"
l="tcleval([dict get $meltap_sizes r2_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 470 0 0 {name=l42 lab=y_a}
C {lab_pin.sym} 700 530 0 0 {name=l43 lab=b1_a}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=R3A
w="tcleval([dict get $meltap_sizes r3_w]u)"
l="tcleval([dict get $meltap_sizes r3_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 470 0 0 {name=l44 lab=y_a}
C {lab_pin.sym} 800 530 0 0 {name=l45 lab=feed_a}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=RFA
w="tcleval([dict get $meltap_sizes feedback_w]u)"
l="tcleval([dict get $meltap_sizes feedback_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 470 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 900 530 0 0 {name=l47 lab=fb_a}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=C1A[2:0]
model=cap_cmim
w="tcleval([dict get $meltap_sizes c1_side]u)"
l="tcleval([dict get $meltap_sizes c1_side]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 470 0 0 {name=l48 lab=x_a}
C {lab_pin.sym} 1000 530 0 0 {name=l49 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 500 0 0 {name=CDA[2:0]
model=cap_cmim
w="tcleval([dict get $meltap_sizes block_side]u)"
l="tcleval([dict get $meltap_sizes block_side]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 470 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 1100 530 0 0 {name=l51 lab=feed_a}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=CFA[1:0]
model=cap_cmim
w="tcleval([dict get $meltap_sizes feedback_capacitor_side]u)"
l="tcleval([dict get $meltap_sizes feedback_capacitor_side]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 470 0 0 {name=l52 lab=fb_a}
C {lab_pin.sym} 1200 530 0 0 {name=l53 lab=feed_a}
C {sg13g2_pr/cap_cmim.sym} 1300 500 0 0 {name=CQ1A
model=cap_cmim
w="tcleval([dict get $meltap_sizes q1_base_side]u)"
l="tcleval([dict get $meltap_sizes q1_base_side]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 470 0 0 {name=l54 lab=b1_a}
C {lab_pin.sym} 1300 530 0 0 {name=l55 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=CQ2A
model=cap_cmim
w="tcleval([dict get $meltap_sizes q2_collector_side]u)"
l="tcleval([dict get $meltap_sizes q2_collector_side]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 470 0 0 {name=l56 lab=q2c_a}
C {lab_pin.sym} 1400 530 0 0 {name=l57 lab=vss}
T {Half B} 300 1260 0 0 0.4 0.4 {}
C {unit_hbt.sym} 400 1450 0 0 {name=XQ0B64[63:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes units] != 64\}])"
}
C {lab_pin.sym} 400 1380 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 340 1450 0 0 {name=l59 lab=feed_b}
C {lab_pin.sym} 400 1520 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 460 1450 2 0 {name=l61 lab=vss}
C {lab_pin.sym} 430 1520 2 0 {name=l62 lab=vss}
C {unit_hbt.sym} 600 1450 0 0 {name=XQ0B32[31:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes units] != 32\}])"
}
C {lab_pin.sym} 600 1380 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 540 1450 0 0 {name=l64 lab=feed_b}
C {lab_pin.sym} 600 1520 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 660 1450 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 630 1520 2 0 {name=l67 lab=vss}
C {unit_hbt.sym} 800 1450 0 0 {name=XQ1B8[7:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 8\}])"
}
C {lab_pin.sym} 800 1380 0 0 {name=l68 lab=c1_b}
C {lab_pin.sym} 740 1450 0 0 {name=l69 lab=b1_b}
C {lab_pin.sym} 800 1520 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 860 1450 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 830 1520 2 0 {name=l72 lab=vss}
C {unit_hbt.sym} 1000 1450 0 0 {name=XQ1B4[3:0]
spice_ignore="tcleval([expr \{[dict get $meltap_sizes replicas] != 4\}])"
}
C {lab_pin.sym} 1000 1380 0 0 {name=l73 lab=c1_b}
C {lab_pin.sym} 940 1450 0 0 {name=l74 lab=b1_b}
C {lab_pin.sym} 1000 1520 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1060 1450 2 0 {name=l76 lab=vss}
C {lab_pin.sym} 1030 1520 2 0 {name=l77 lab=vss}
C {unit_hbt.sym} 1200 1450 0 0 {name=XQ2B}
C {lab_pin.sym} 1200 1380 0 0 {name=l78 lab=q2c_b}
C {lab_pin.sym} 1140 1450 0 0 {name=l79 lab=x_b}
C {lab_pin.sym} 1200 1520 0 0 {name=l80 lab=y_b}
C {lab_pin.sym} 1260 1450 2 0 {name=l81 lab=vss}
C {lab_pin.sym} 1230 1520 2 0 {name=l82 lab=vss}
C {unit_hbt.sym} 1400 1450 0 0 {name=XDB}
C {lab_pin.sym} 1400 1380 0 0 {name=l83 lab=bias}
C {lab_pin.sym} 1340 1450 0 0 {name=l84 lab=bias}
C {lab_pin.sym} 1400 1520 0 0 {name=l85 lab=d_b}
C {lab_pin.sym} 1460 1450 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 1430 1520 2 0 {name=l87 lab=vss}
C {sg13g2_pr/rppd.sym} 400 1700 0 0 {name=R1B
w="tcleval([dict get $meltap_sizes r1_w]u)"
l="tcleval([dict get $meltap_sizes r1_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 1670 0 0 {name=l88 lab=bias}
C {lab_pin.sym} 400 1730 0 0 {name=l89 lab=r1_b}
C {sg13g2_pr/rppd.sym} 500 1700 0 0 {name=RCB
w="tcleval([dict get $meltap_sizes collector_w]u)"
l="tcleval([dict get $meltap_sizes collector_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 1670 0 0 {name=l90 lab=x_b}
C {lab_pin.sym} 500 1730 0 0 {name=l91 lab=c1_b}
C {sg13g2_pr/rppd.sym} 600 1700 0 0 {name=RQ2B[1:0]
w="tcleval([dict get $meltap_sizes q2_feed_w]u)"
l="tcleval([dict get $meltap_sizes q2_feed_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 1670 0 0 {name=l92 lab=d_b,f_b}
C {lab_pin.sym} 600 1730 0 0 {name=l93 lab=f_b,q2c_b}
C {sg13g2_pr/rppd.sym} 700 1700 0 0 {name=R2B
w="tcleval([dict get $meltap_sizes r2_w]u)"
l="tcleval([dict get $meltap_sizes r2_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 1670 0 0 {name=l94 lab=y_b}
C {lab_pin.sym} 700 1730 0 0 {name=l95 lab=b1_b}
C {sg13g2_pr/rppd.sym} 800 1700 0 0 {name=R3B
w="tcleval([dict get $meltap_sizes r3_w]u)"
l="tcleval([dict get $meltap_sizes r3_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 1670 0 0 {name=l96 lab=y_b}
C {lab_pin.sym} 800 1730 0 0 {name=l97 lab=feed_b}
C {sg13g2_pr/rppd.sym} 900 1700 0 0 {name=RFB
w="tcleval([dict get $meltap_sizes feedback_w]u)"
l="tcleval([dict get $meltap_sizes feedback_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 1670 0 0 {name=l98 lab=outn}
C {lab_pin.sym} 900 1730 0 0 {name=l99 lab=fb_b}
C {sg13g2_pr/cap_cmim.sym} 1000 1700 0 0 {name=C1B[2:0]
model=cap_cmim
w="tcleval([dict get $meltap_sizes c1_side]u)"
l="tcleval([dict get $meltap_sizes c1_side]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 1670 0 0 {name=l100 lab=x_b}
C {lab_pin.sym} 1000 1730 0 0 {name=l101 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 1700 0 0 {name=CDB[2:0]
model=cap_cmim
w="tcleval([dict get $meltap_sizes block_side]u)"
l="tcleval([dict get $meltap_sizes block_side]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1100 1670 0 0 {name=l102 lab=inn}
C {lab_pin.sym} 1100 1730 0 0 {name=l103 lab=feed_b}
C {sg13g2_pr/cap_cmim.sym} 1200 1700 0 0 {name=CFB[1:0]
model=cap_cmim
w="tcleval([dict get $meltap_sizes feedback_capacitor_side]u)"
l="tcleval([dict get $meltap_sizes feedback_capacitor_side]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 1670 0 0 {name=l104 lab=fb_b}
C {lab_pin.sym} 1200 1730 0 0 {name=l105 lab=feed_b}
C {sg13g2_pr/cap_cmim.sym} 1300 1700 0 0 {name=CQ1B
model=cap_cmim
w="tcleval([dict get $meltap_sizes q1_base_side]u)"
l="tcleval([dict get $meltap_sizes q1_base_side]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 1670 0 0 {name=l106 lab=b1_b}
C {lab_pin.sym} 1300 1730 0 0 {name=l107 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 1700 0 0 {name=CQ2B
model=cap_cmim
w="tcleval([dict get $meltap_sizes q2_collector_side]u)"
l="tcleval([dict get $meltap_sizes q2_collector_side]u)"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 1670 0 0 {name=l108 lab=q2c_b}
C {lab_pin.sym} 1400 1730 0 0 {name=l109 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=RTA
w="tcleval([dict get $meltap_sizes termination_w]u)"
l="tcleval([dict get $meltap_sizes termination_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 470 0 0 {name=l111 lab=inp}
C {lab_pin.sym} 1500 530 0 0 {name=l112 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=RDFA
w="tcleval([dict get $meltap_sizes feed_damping_w]u)"
l="tcleval([dict get $meltap_sizes feed_damping_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes feed_damping] == 0\}])"
}
C {lab_pin.sym} 1600 470 0 0 {name=l113 lab=feed_a}
C {lab_pin.sym} 1600 530 0 0 {name=l114 lab=df_a}
C {sg13g2_pr/cap_cmim.sym} 1700 500 0 0 {name=CDFA[1:0]
model=cap_cmim
w="tcleval([dict get $meltap_sizes feed_damping_capacitor_side]u)"
l="tcleval([dict get $meltap_sizes feed_damping_capacitor_side]u)"
m=1
spiceprefix=X
spice_ignore="tcleval([expr \{[dict get $meltap_sizes feed_damping] == 0\}])"
}
C {lab_pin.sym} 1700 470 0 0 {name=l115 lab=df_a}
C {lab_pin.sym} 1700 530 0 0 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=RDCA
w="tcleval([dict get $meltap_sizes collector_damping_w]u)"
l="tcleval([dict get $meltap_sizes collector_damping_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes collector_damping] == 0\}])"
}
C {lab_pin.sym} 1800 470 0 0 {name=l117 lab=outp}
C {lab_pin.sym} 1800 530 0 0 {name=l118 lab=dc_a}
C {sg13g2_pr/cap_cmim.sym} 1900 500 0 0 {name=CDCA
model=cap_cmim
w="tcleval([dict get $meltap_sizes collector_damping_capacitor_side]u)"
l="tcleval([dict get $meltap_sizes collector_damping_capacitor_side]u)"
m=1
spiceprefix=X
spice_ignore="tcleval([expr \{[dict get $meltap_sizes collector_damping] == 0\}])"
}
C {lab_pin.sym} 1900 470 0 0 {name=l119 lab=dc_a}
C {lab_pin.sym} 1900 530 0 0 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1700 0 0 {name=RTB
w="tcleval([dict get $meltap_sizes termination_w]u)"
l="tcleval([dict get $meltap_sizes termination_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 1670 0 0 {name=l121 lab=inn}
C {lab_pin.sym} 1500 1730 0 0 {name=l122 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1700 0 0 {name=RDFB
w="tcleval([dict get $meltap_sizes feed_damping_w]u)"
l="tcleval([dict get $meltap_sizes feed_damping_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes feed_damping] == 0\}])"
}
C {lab_pin.sym} 1600 1670 0 0 {name=l123 lab=feed_b}
C {lab_pin.sym} 1600 1730 0 0 {name=l124 lab=df_b}
C {sg13g2_pr/cap_cmim.sym} 1700 1700 0 0 {name=CDFB[1:0]
model=cap_cmim
w="tcleval([dict get $meltap_sizes feed_damping_capacitor_side]u)"
l="tcleval([dict get $meltap_sizes feed_damping_capacitor_side]u)"
m=1
spiceprefix=X
spice_ignore="tcleval([expr \{[dict get $meltap_sizes feed_damping] == 0\}])"
}
C {lab_pin.sym} 1700 1670 0 0 {name=l125 lab=df_b}
C {lab_pin.sym} 1700 1730 0 0 {name=l126 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 1700 0 0 {name=RDCB
w="tcleval([dict get $meltap_sizes collector_damping_w]u)"
l="tcleval([dict get $meltap_sizes collector_damping_l]u)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
spice_ignore="tcleval([expr \{[dict get $meltap_sizes collector_damping] == 0\}])"
}
C {lab_pin.sym} 1800 1670 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 1800 1730 0 0 {name=l128 lab=dc_b}
C {sg13g2_pr/cap_cmim.sym} 1900 1700 0 0 {name=CDCB
model=cap_cmim
w="tcleval([dict get $meltap_sizes collector_damping_capacitor_side]u)"
l="tcleval([dict get $meltap_sizes collector_damping_capacitor_side]u)"
m=1
spiceprefix=X
spice_ignore="tcleval([expr \{[dict get $meltap_sizes collector_damping] == 0\}])"
}
C {lab_pin.sym} 1900 1670 0 0 {name=l129 lab=dc_b}
C {lab_pin.sym} 1900 1730 0 0 {name=l130 lab=vss}
C {sg13g2_pr/rsil.sym} 2000 500 0 0 {name=R1SA[2:0]
w="tcleval([dict get $meltap_sizes r1_rsil_w]u)"
l="tcleval([dict get $meltap_sizes r1_rsil_l]u)"
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 470 0 0 {name=l131 lab=r1_a,r1s1_a,r1s2_a}
C {lab_pin.sym} 2000 530 0 0 {name=l132 lab=r1s1_a,r1s2_a,x_a}
C {sg13g2_pr/rsil.sym} 2000 1700 0 0 {name=R1SB[2:0]
w="tcleval([dict get $meltap_sizes r1_rsil_w]u)"
l="tcleval([dict get $meltap_sizes r1_rsil_l]u)"
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 1670 0 0 {name=l133 lab=r1_b,r1s1_b,r1s2_b}
C {lab_pin.sym} 2000 1730 0 0 {name=l134 lab=r1s1_b,r1s2_b,x_b}
