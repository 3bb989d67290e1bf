* Deliberately garbled test input
.subckt unit_hbt_e4_b1400_s1000_c1p25 c b e
QQ1 c bi
.ends extra words (
