* vcmref: output voltage, supply current and output impedance

xref vcm vbn vdd 0 vcmref
xterm inp inn vcm vdd 0 term
vdd vdd 0 {vdd}

* bias, unit device fed by 50 uA
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibias 0 vbn 50u

* test current into the output
* The pads carry only the term's own 200 fF, the lightest load and the worst for stability.
itest 0 vcm dc 0 ac 1

.control
set num_threads=1
op
let vcm_v = v(vcm)
let idd_ua = -1e6*i(vdd)
print vcm_v idd_ua

ac dec 20 1k 1g
let zout = mag(v(vcm))
meas ac zout_100k_ohm find zout at=100k
meas ac zout_1m_ohm find zout at=1meg
meas ac zout_10m_ohm find zout at=10meg
meas ac zout_peak_ohm max zout
meas ac f_100_ohm_hz when zout=100 rise=1
let f_100_ohm_mhz = f_100_ohm_hz/1e6
print f_100_ohm_mhz
.endc
.end
