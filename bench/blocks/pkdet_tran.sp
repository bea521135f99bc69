* pkdet transfer at 200, 300 and 400 mVppd, loaded by pdcomp
vdd vdd 0 {vdd}

* bias
ibn vdd vbn 50u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 2 Gb/s 1010 pattern at pa2's output common mode, 50 ohm and 80 ps edges
.param swing=0.3 vcm=1.544
vsp sp 0 pulse({vcm-swing/4} {vcm+swing/4} 0.2n 80p 80p 420p 1n)
vsn sn 0 pulse({vcm+swing/4} {vcm-swing/4} 0.2n 80p 80p 420p 1n)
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

vsup vdd vdd_pk 0
xpk in_p in_n pk ref vbn vdd_pk 0 pkdet
xcmp pk ref clk pd_high vdd 0 pdcomp
cwout pd_high 0 10f

* decay: a 400 mVppd level that drops to zero swing at 100 ns
vdp dp 0 pwl(0 {vcm+0.1} 100n {vcm+0.1} 100.08n {vcm})
vdn dn 0 pwl(0 {vcm-0.1} 100n {vcm-0.1} 100.08n {vcm})
rdp dp dec_p 50
rdn dn dec_n 50
xpkd dec_p dec_n pkd refd vbn vdd 0 pkdet
* pdcomp inputs and wire
cpkd pkd 0 30f
crefd refd 0 30f

.control
op
let pkdet_current_ua = 1e6*i(vsup)
print pkdet_current_ua

alterparam swing=0.2
reset
tran 5p 800n
let dpk = v(pk)-v(ref)
let vdiff = v(in_p)-v(in_n)
meas tran d200 avg dpk from=700n to=800n
meas tran vmax200 max vdiff from=700n to=800n
meas tran vmin200 min vdiff from=700n to=800n
let swing_200_mvppd = 1000*(vmax200 - vmin200)
let pk_minus_ref_200_mv = 1000*d200
print swing_200_mvppd pk_minus_ref_200_mv
meas tran hd0 find v(xpkd.hp) at=100.1n
meas tran hd1 find v(xpkd.hp) at=103.6n
meas tran hd2 find v(xpkd.hp) at=200.1n
let decay_7ui_mv = 1000*(hd0 - hd1)
let decay_100ns_mv = 1000*(hd0 - hd2)
print decay_7ui_mv decay_100ns_mv

alterparam swing=0.3
reset
tran 5p 800n
let dpk = v(pk)-v(ref)
let vdiff = v(in_p)-v(in_n)
meas tran d300 avg dpk from=700n to=800n
meas tran vmax300 max vdiff from=700n to=800n
meas tran vmin300 min vdiff from=700n to=800n
let swing_300_mvppd = 1000*(vmax300 - vmin300)
let pk_minus_ref_300_mv = 1000*d300
print swing_300_mvppd pk_minus_ref_300_mv

alterparam swing=0.4
reset
tran 5p 800n
let dpk = v(pk)-v(ref)
let vdiff = v(in_p)-v(in_n)
meas tran d400 avg dpk from=700n to=800n
meas tran vmax400 max vdiff from=700n to=800n
meas tran vmin400 min vdiff from=700n to=800n
let swing_400_mvppd = 1000*(vmax400 - vmin400)
let pk_minus_ref_400_mv = 1000*d400
print swing_400_mvppd pk_minus_ref_400_mv
.endc
.end
