* Deliberately wrong test input: the ring's ptap1 has twice the drawn area
.subckt guard_ring_0p56x0p56_r0p3 vss
RRT vss sub ptap1 A=2.064e-12 P=6.88e-6
.ends
