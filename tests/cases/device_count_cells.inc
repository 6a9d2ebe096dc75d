.subckt buf a y vdd vss scale=1
xi a m vdd vss inv
xo m y vdd vss inv
Cm m vss 1f
.ends buf
