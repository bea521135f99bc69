* vcmref: power-up with the term and the coupling capacitors

xref vcm vbn vdd 0 vcmref
xterm inp inn vcm vdd 0 term
vdd vdd 0 pwl(0 0 1u {vdd})

* bias, unit device fed by 50 uA
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
ibias 0 vbn 50u

* line source at rest, 50 ohm a side
* Its common mode is held at 0 V, which gives the capacitors the most to charge.
* The channel's 3 ohm a side is left out.
ccoupp inp srcp 10n
ccoupn inn srcn 10n
rsrcp srcp 0 50
rsrcn srcn 0 50

.control
set num_threads=1
tran 5n 25u 0 5n uic
let cm = (v(inp) + v(inn))/2
let cm_final_v = cm[length(cm) - 1]
let cm_error = abs(cm - cm_final_v)
meas tran cm_settle_s when cm_error=5m fall=last
let cm_settle_us = 1e6*cm_settle_s
print cm_final_v cm_settle_us

* time constant of the last part of the charge, from 100 mV to 36.8 mV of error
meas tran tail_start_s when cm_error=100m fall=last
meas tran tail_end_s when cm_error=36.8m fall=last
let cm_tau_us = 1e6*(tail_end_s - tail_start_s)
print cm_tau_us

let isupply = -i(vdd)
meas tran isupply_peak max isupply
let isupply_peak_ma = 1e3*isupply_peak
print isupply_peak_ma
.endc
.end
