* pa2 output offset with mute asserted and both inputs equal
vdd vdd 0 {vdd}

* bias
ibn vdd vbn 50u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* both inputs from one 1.55 V source, as from pa1 loads
vin vcm 0 1.55
rinp vcm in_p 333
rinn vcm in_n 333

* mute from a logic driver
vmute mute_src 0 {vdd}
rmute mute_src mute 1k

vsup vdd vdd_pa 0
xpa2 in_p in_n out_p out_n mute vbn vdd_pa 0 pa
* two slicers at 15 fF a side each
cslp out_p 0 30f
csln out_n 0 30f

.control
op
let mute_offset_mv = 1000*v(out_p,out_n)
let mute_offset_abs_mv = abs(mute_offset_mv)
let mute_cm = (v(out_p)+v(out_n))/2
let pa2_current_ma = 1000*i(vsup)
print mute_offset_mv mute_offset_abs_mv mute_cm pa2_current_ma

* same part with mute released
alter vmute dc = 0
op
let run_cm = (v(out_p)+v(out_n))/2
let run_offset_mv = 1000*v(out_p,out_n)
let cm_shift_mv = 1000*(op1.mute_cm - run_cm)
print run_cm cm_shift_mv run_offset_mv
.endc
.end
