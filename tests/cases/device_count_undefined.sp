* device count case: an instance of a subcircuit that is not defined
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends inv
x1 a b vdd 0 nand2
.end
