* bias stand-in: the unit devices of the block interfaces fed by 50 uA
.subckt bias vbn vbp vneg vdd vss
in vdd vbn 50u
xn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
ip vbp vss 50u
xp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
vneg vneg vss 0.8
.ends bias
