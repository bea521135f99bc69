* pkdet stand-in
.subckt pkdet inp inn pk ref vbn vdd vss
v1 pk vss 0.9
v2 ref vss 0.9
.ends pkdet
