* device count case: two inverters in a buffer, one of them through an include
.include device_count_cells.inc
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
Np y a vdd vdd pmos_lvt
+ l=20n nfin=1
.ends inv
x1 a b vdd 0 inv
x2 b c vdd 0
+ buf
x3 c d vdd 0 buf scale=2
Nlone d e 0 0 nmos_lvt l=20n nfin=1
R1 e 0 1k
.end
