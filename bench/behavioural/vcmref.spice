* vcmref stand-in
.subckt vcmref vcm vbn vdd vss
v1 ideal vss 1.2
r1 ideal vcm 20
.ends vcmref
