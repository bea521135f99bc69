* term stand-in
.subckt term inp inn vcm vdd vss
r1 inp vcm 50
r2 inn vcm 50
c1 inp vss 200f
c2 inn vss 200f
.ends term
