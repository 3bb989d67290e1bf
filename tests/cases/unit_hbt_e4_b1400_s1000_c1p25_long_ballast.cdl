* Deliberately wrong test input: the ballast is twice as long as drawn
.subckt unit_hbt_e4_b1400_s1000_c1p25 c b e vss
QQ1 c bi ei sub npn13G2 le=900e-9 we=70.0n Nx=4
RRS b bi sub rppd w=2.0u l=7.445u b=0 m=1
RRE ei e sub rppd w=1.0u l=10.29u b=0 m=1
CCB e ei cap_cmim w=28.815u l=28.815u m=1
RRT vss sub ptap1 A=5e-12 P=1.2e-05
.ends
