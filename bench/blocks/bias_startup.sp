* bias start-up from a 1 us supply ramp
xbias vbn vbp vneg vdd 0 bias
vdd vdd 0 pwl(0 0 1u {vdd})

* gate loads, estimated from the mirrors that hang on each line
cvbn vbn 0 2p
cvbp vbp 0 0.5p
cvneg vneg 0 1p

* unit nfet probe
vn05 dn05 0 0.5
xun05 dn05 vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.tran 2n 6u
.control
run
let last = length(time)-1
let vbn_end = v(vbn)[last]
let vbp_end = v(vbp)[last]
let vneg_end = v(vneg)[last]
let unit_n_ua = -i(vn05)[last]*1e6
let settle_level = 0.98*vbn_end
meas tran t_settle when v(vbn)=settle_level rise=last
let vbn_settle_us = t_settle*1e6
print vbn_end vbp_end vneg_end unit_n_ua vbn_settle_us
.endc
.end
