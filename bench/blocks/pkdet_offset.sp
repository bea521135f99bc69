* pkdet and pdcomp threshold in mVppd, for mismatch samples
vdd vdd 0 {vdd}

* bias
ibn vdd vbn 50u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 1010 pattern whose swing ramps 120 -> 300 -> 120 mVppd, 50 ohm and 80 ps edges. A 1010 pattern
* flips near 190 mVppd, lower than the lane's stimulus, whose peaks are rarer (front_offset).
* The hold lags the ramp both ways, faster up than down, and the mean of the two readings
* takes out most of the lag.
.param vcm=1.544
vsq sq 0 pulse(-1 1 0.2n 80p 80p 420p 1n)
vamp amp 0 pwl(0 0.12 500n 0.12 2000n 0.30 3500n 0.12)
bsp sp 0 v = {vcm} + v(amp)*v(sq)/4
bsn sn 0 v = {vcm} - v(amp)*v(sq)/4
rsp sp in_p 50
rsn sn in_n 50
* two slicers at 15 fF a side each, pa2 drains and 60 um of met1
cslp in_p 0 30f
csln in_n 0 30f
cwip in_p 0 30f
cwin in_n 0 30f

* clk250 through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clk_src clk 50

xpk in_p in_n pk ref vbn vdd 0 pkdet
xcmp pk ref clk pd_high vdd 0 pdcomp
cwout pd_high 0 10f

.tran 5p 3500n
.control
run
meas tran t_up when v(pd_high)=0.9 rise=1 td=500n
meas tran t_down when v(pd_high)=0.9 fall=last
meas tran s_up find v(amp) at=t_up
meas tran s_down find v(amp) at=t_down
let threshold_mvppd = 500*(s_up + s_down)
print threshold_mvppd
.endc
.end
