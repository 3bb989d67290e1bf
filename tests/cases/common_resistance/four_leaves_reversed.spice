* Hand-made tree array of four units, with the unequal branches in the other order
.subckt hand_tree_u4 c b e vss
* Ballasts from each unit's emitter to the e tree
X1 u1e pe1 vss rppd l=7.29u w=1u b=0 postsim=1
X2 u2e pe2 vss rppd l=7.29u w=1u b=0 postsim=1
X3 u3e pe3 vss rppd l=7.29u w=1u b=0 postsim=1
X4 u4e pe4 vss rppd l=7.29u w=1u b=0 postsim=1
* Stoppers from the b tree to each unit's base
X5 pb1 u1b vss rppd l=3.59u w=2u b=0 postsim=1
X6 pb2 u2b vss rppd l=3.59u w=2u b=0 postsim=1
X7 pb3 u3b vss rppd l=3.59u w=2u b=0 postsim=1
X8 pb4 u4b vss rppd l=3.59u w=2u b=0 postsim=1
* Bypass capacitors on the e tree, which are no ports
X9 u1e ce1 cap_cmim l=20.16u w=20.16u
X10 u3e ce3 cap_cmim l=20.16u w=20.16u
X11 c u1b u1e vss npn13g2 nx=1
X12 c u2b u2e vss npn13g2 nx=1
X13 c u3b u3e vss npn13g2 nx=1
X14 c u4b u4e vss npn13g2 nx=1
* Emitter tree
Rw0 e ea 1
Rw1 e eb 3
Rw2 ea pe1 20
Rw3 ea pe2 8
Rw4 eb pe3 8
Rw5 eb pe4 8
Rw6 ea ce1 250
Rw7 eb ce3 250
* Base tree
Rw8 b bs 2
Rw9 bs pb1 60
Rw10 bs pb2 40
Rw11 bs pb3 40
Rw12 bs pb4 40
* Wires beyond the ballasts and stoppers
Rw13 u1e u1ex 16.6
Rw14 u2b u2bx 0.001
Cw0 b e 1e-15
Cw1 e vss 2e-15
Cw2 island e 1e-16
Rfloat0 island 0 1e15
.ends hand_tree_u4
