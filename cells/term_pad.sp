* On-die termination and pad
.subckt term_pad pad vdd vss
Rterm vdd pad {50*res_scale}
Cpad pad vss {150f*cap_scale}
.ends term_pad
