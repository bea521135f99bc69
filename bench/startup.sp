* sabagc start-up: bias, vcmref and term from a supply ramp, idle line through the coupling capacitors

xbias vbn vbp vneg vdd 0 bias
xvcm vcm vbn vdd 0 vcmref
xterm inp inn vcm vdd 0 term

* gate loads on the bias lines, the same estimates as the bias start-up bench
cvbn vbn 0 2p
cvbp vbp 0 0.5p
cvneg vneg 0 1p

* supply ramp, 0 to vdd in 1 us
* The figures are taken from vdd at 90 %, so the shortest ramp leaves the least settling before it.
vdd vdd 0 pwl(0 0 1u {vdd})

* idle TIA output, 50 ohm a side
* The TIA shares the module supply, so its common mode rises over the same 1 us. The coupling
* capacitors hold no charge at 0 V, and the pads follow the line up until vcmref takes them.
* A line that was up long before the lane charges the capacitors through the ESD diodes and
* leaves the pads below vcm, which asks vcmref to source, as the 0.9 V run does.
vlinep linep 0 pwl(0 0 1u 0.9)
vlinen linen 0 pwl(0 0 1u 0.9)
rlinep linep srcp 50
rlinen linen srcn 50
ccoupp srcp chp 10n
ccoupn srcn chn 10n

* channel as its DC resistance, 3 ohm a side
* Its ladder matters only far above the microsecond scale of the common mode.
rchp chp inp 3
rchn chn inn 3

* The VGA's input gates draw no DC and add well under 0.1 pF a side against 10 nF, and the
* front end's pad wires add 8 fF, so neither is in the deck.

.control
set num_threads=1
setplot const
let startup_worst = 0
let cm_settle_worst = 0

* line common mode 0.9 V
* The common mode over the last 10 us (cm_drift_mv) shows that the end value is final.
tran 10n 80u
let last = length(time) - 1
let vdd90 = 0.9*v(vdd)[last]
meas tran t90_0v9 when v(vdd)=vdd90 rise=1
let vbn_final = v(vbn)[last]
let vbn_error = abs(v(vbn) - vbn_final)
let vbn_band = 0.01*vbn_final
meas tran bias_in_0v9 when vbn_error=vbn_band fall=last
let cm = (v(inp) + v(inn))/2
let cm_final_v_0v9 = cm[last]
let cm_error = abs(cm - cm_final_v_0v9)
meas tran cm_in_0v9 when cm_error=10m fall=last
meas tran cm_70u_0v9 find cm at=70u
let cm_drift_mv_0v9 = 1e3*abs(cm_final_v_0v9 - cm_70u_0v9)
let startup_us_0v9 = 1e6*(bias_in_0v9 - t90_0v9)
let cm_settle_us_0v9 = 1e6*(cm_in_0v9 - t90_0v9)
let vcm_final_v_0v9 = v(vcm)[last]
print cm_final_v_0v9 vcm_final_v_0v9 cm_drift_mv_0v9 startup_us_0v9 cm_settle_us_0v9
let const.startup_worst = startup_us_0v9
let const.cm_settle_worst = cm_settle_us_0v9
destroy all

* line common mode 1.6 V
alter @vlinep[pwl] = [ 0 0 1u 1.6 ]
alter @vlinen[pwl] = [ 0 0 1u 1.6 ]
tran 10n 80u
let last = length(time) - 1
let vdd90 = 0.9*v(vdd)[last]
meas tran t90_1v6 when v(vdd)=vdd90 rise=1
let vbn_final = v(vbn)[last]
let vbn_error = abs(v(vbn) - vbn_final)
let vbn_band = 0.01*vbn_final
meas tran bias_in_1v6 when vbn_error=vbn_band fall=last
let cm = (v(inp) + v(inn))/2
let cm_final_v_1v6 = cm[last]
let cm_error = abs(cm - cm_final_v_1v6)
meas tran cm_in_1v6 when cm_error=10m fall=last
meas tran cm_70u_1v6 find cm at=70u
let cm_drift_mv_1v6 = 1e3*abs(cm_final_v_1v6 - cm_70u_1v6)
let startup_us_1v6 = 1e6*(bias_in_1v6 - t90_1v6)
let cm_settle_us_1v6 = 1e6*(cm_in_1v6 - t90_1v6)
let vcm_final_v_1v6 = v(vcm)[last]
print cm_final_v_1v6 vcm_final_v_1v6 cm_drift_mv_1v6 startup_us_1v6 cm_settle_us_1v6
if startup_us_1v6 gt const.startup_worst
  let const.startup_worst = startup_us_1v6
end
if cm_settle_us_1v6 gt const.cm_settle_worst
  let const.cm_settle_worst = cm_settle_us_1v6
end
destroy all

let startup_us = startup_worst
let cm_settle_us = cm_settle_worst
print startup_us cm_settle_us
shell python3 $ROOT/sabagc/deck_cpu.py
.endc
.end
