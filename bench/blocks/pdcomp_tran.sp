* pdcomp decisions at +-2 mV and output timing against clk250
vdd vdd 0 {vdd}

* clk250 from the divider, 50 ohm and 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clk_src clk 50

* pk and ref from the pkdet gain stage (10 kohm loads at 1.375 V), pk - ref steps -2, +2, -2 mV
vref ref_src 0 1.375
vpk pk_src 0 pwl(0 1.373 10n 1.373 10.1n 1.377 26n 1.377 26.1n 1.373)
rref ref_src ref 10k
rpk pk_src pk 10k
* 20 um of met1 each
cwref ref 0 4f
cwpk pk 0 4f

xcmp pk ref clk out vdd 0 pdcomp
* logic input and 20 um of wire
cwout out 0 10f

.tran 2p 42n
.control
run
meas tran out_plus find v(out) at=24n
meas tran out_minus find v(out) at=40n
let decision_plus = out_plus gt 0.9
let decision_minus = out_minus gt 0.9
meas tran tfall_a when v(clk)=0.9 fall=1 td=14n
meas tran tout_a when v(out)=0.9 rise=1 td=14n
meas tran tfall_b when v(clk)=0.9 fall=1 td=30n
meas tran tout_b when v(out)=0.9 fall=1 td=30n
let delay_rise_ps = 1e12*(tout_a - tfall_a)
let delay_fall_ps = 1e12*(tout_b - tfall_b)
meas tran tdecide when v(xcmp.q)=0.9 rise=1 td=12n
meas tran trise when v(clk)=0.9 rise=1 td=12n
let q_after_rise_ps = 1e12*(tdecide - trise)
meas tran supply_ua avg i(vdd) from=2n to=42n
let pdcomp_current_ua = -1e6*supply_ua
print decision_plus decision_minus delay_rise_ps delay_fall_ps q_after_rise_ps pdcomp_current_ua
.endc
.end
