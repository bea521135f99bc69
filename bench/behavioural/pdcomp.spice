* pdcomp stand-in
.subckt pdcomp pk ref clk out vdd vss
r1 out vss 1k
.ends pdcomp
