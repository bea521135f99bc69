* term: resistance and pad capacitance a side

xterm inp inn vcm vdd 0 term
vdd vdd 0 {vdd}
vcm vcm 0 1.2
vinp inp 0 dc 1.2 ac 1
vinn inn 0 dc 1.2 ac 0

.control
set num_threads=1

* 50 mV either side of the centre tap
alter vinp dc = 1.25
alter vinn dc = 1.15
op
let r_inp_ohm = -0.05/i(vinp)
let r_inn_ohm = 0.05/i(vinn)
print r_inp_ohm r_inn_ohm

* one pad at 1 GHz, the other held by its source
alter vinp dc = 1.2
alter vinn dc = 1.2
ac lin 1 1e9 1e9
let c_inp_ff = 1e15*imag(-i(vinp))/(2*pi*1e9)
print c_inp_ff
.endc
.end
