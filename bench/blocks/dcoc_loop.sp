* DCOC loop around pa1 and pa2: corner, offset settling, hold, precharge and recovery from overload
vdd vdd 0 {vdd}

* bias
ibn vdd vbn 50u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VGA stand-in
* The VGA's second Gilbert cell at code 0 on its own loads (500 ohm at tt), with the dcoc's
* 100 uA a side on top, so the outputs sit near 1.53 V at tt as in the lane.
xrvp vdd vin_p 0 sky130_fd_pr__res_high_po_2p85 l=3.1
xrvn vdd vin_n 0 sky130_fd_pr__res_high_po_2p85 l=3.1
xvap vin_n gate_p tail_a 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xvan vin_p gate_n tail_a 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xvbp vin_p gate_p tail_b 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xvbn vin_n gate_n tail_b 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 0.9 mA in all, as the VGA's two tails, nearly all of it in A as at code 0
xvta tail_a vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=17 mult=17 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvtb tail_b vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 30 um of met1
cwvp vin_p 0 6f
cwvn vin_n 0 6f

* VGA offset current
* The first cell's outputs step apart to unbalance the stand-in's pairs. voff gives about 170 uA at tt
* from 1 us to 31 us, and voverload about 300 uA (beyond the range) from 45 us to 55 us. The currents
* that they give at the corner are printed as offset_ua and overload_ua.
.param voff=46.5m
.param voverload=85m
.param vfirst={vdd - 0.215}
vgp gate_ps 0 dc {vfirst} ac 0.5 pwl(0 {vfirst} 1u {vfirst} 1.001u {vfirst - voff/2} 31u {vfirst - voff/2}
+ 31.001u {vfirst} 45u {vfirst} 45.001u {vfirst - voverload/2} 55u {vfirst - voverload/2} 55.001u {vfirst})
vgn gate_ns 0 dc {vfirst} ac -0.5 pwl(0 {vfirst} 1u {vfirst} 1.001u {vfirst + voff/2} 31u {vfirst + voff/2}
+ 31.001u {vfirst} 45u {vfirst} 45.001u {vfirst + voverload/2} 55u {vfirst + voverload/2} 55.001u {vfirst})
* behind the first cell's own 500 ohm loads
xrgp gate_ps gate_p 0 sky130_fd_pr__res_high_po_2p85 l=3.1
xrgn gate_ns gate_n 0 sky130_fd_pr__res_high_po_2p85 l=3.1

* pa_mute (hold) from 30 us to 42 us, rst_n (pre_n) low to 200 ns and from 40 us to 41 us
vhold hold_src 0 pwl(0 0 30u 0 30.001u {vdd} 42u {vdd} 42.001u 0)
rhold hold_src hold 1k
vpre pre_src 0 dc {vdd} pwl(0 0 200n 0 201n {vdd} 40u {vdd} 40.001u 0 41u 0 41.001u {vdd})
rpre pre_src pre_n 1k

* dcoc supply apart, its output pair draws the rest through the VGA loads
vsup vdd vdd_dc 0

* shaping code 1, the one that the calibration keeps at tt
vsh0 sh0s 0 {vdd}
rsh0 sh0s sh0 1k
rsh1 sh1 0 1k

xpa1 vin_p vin_n mid_p mid_n 0 sh0 sh1 0 vbn vdd 0 pa wi=16 nfi=4 ntail=30 lload=10.46 ldeg=4.1 wcs=60 wcst=21.6 wcl=6.7 wtr=11.5 wm=2 weq=4 wsw=160 nfsw=32
* 40 um of met1 between the stages
cwmp mid_p 0 8f
cwmn mid_n 0 8f
xpa2 mid_p mid_n out_p out_n 0 sh0 sh1 0 vbn vdd 0 pa

* pa2 loads: two slicers at 15 fF a side each, pkdet and 60 um of met1
cslp out_p 0 30f
csln out_n 0 30f
cwop out_p 0 12f
cwon out_n 0 12f
xpk out_p out_n pk ref vbn vdd 0 pkdet

* sense path
* 1 nH is a short for every analysis. Raised to 1 GH, it opens the loop above DC and leaves
* the operating point alone, which gives the open-loop response for the peaking figure.
lsensep out_p sense_p 1n
lsensen out_n sense_n 1n
xdc sense_p sense_n vin_p vin_n hold pre_n vbn vdd_dc 0 dcoc

* output pair currents for the steering figure
.save all @m.xdc.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdc.xm4.msky130_fd_pr__nfet_01v8[id]
.save @m.xvap.msky130_fd_pr__nfet_01v8[id] @m.xvan.msky130_fd_pr__nfet_01v8[id]
.save @m.xvbp.msky130_fd_pr__nfet_01v8[id] @m.xvbn.msky130_fd_pr__nfet_01v8[id]

.control
op
let dcoc_current_ua = 1e6*(i(vsup) + @m.xdc.xmt2.msky130_fd_pr__nfet_01v8[id])
let steer_max_ua = 1e6*@m.xdc.xmt2.msky130_fd_pr__nfet_01v8[id]
let vga_cm = (v(vin_p) + v(vin_n))/2
let limiter_cm = (v(xdc.yp) + v(xdc.yn))/2
let stage1_cm = (v(xdc.xp) + v(xdc.xn))/2

* headroom, Vds less Vdsat, of the tails, the bleed sources, their bias device and the input pair
let headroom_pair_tail_mv = 1000*(v(xdc.s1) - @m.xdc.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_limiter_tail_mv = 1000*(v(xdc.s2) - @m.xdc.xmt3.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_output_tail_mv = 1000*(v(xdc.sg) - @m.xdc.xmt2.msky130_fd_pr__nfet_01v8[vdsat])
let bleed_n = v(vdd) - v(xdc.xn) - abs(@m.xdc.xmb1.msky130_fd_pr__pfet_01v8[vdsat])
let bleed_p = v(vdd) - v(xdc.xp) - abs(@m.xdc.xmb2.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_bleed_mv = 500*(bleed_n + bleed_p - abs(bleed_n - bleed_p))
let headroom_bleed_bias_mv = 1000*(v(xdc.pb) - @m.xdc.xmbn.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_input_pair_mv = 1000*(v(xdc.xn) - v(xdc.s1) - @m.xdc.xm1.msky130_fd_pr__nfet_01v8[vdsat])
print dcoc_current_ua steer_max_ua vga_cm limiter_cm stage1_cm
print headroom_pair_tail_mv headroom_limiter_tail_mv headroom_output_tail_mv headroom_bleed_mv headroom_bleed_bias_mv headroom_input_pair_mv
destroy all

* closed-loop lower corner, pa2 output against the stand-in's input
ac dec 40 100 1e8
let closed = v(out_p,out_n)
let h = db(closed)
meas ac h_20meg find h at=20e6
let lim = h_20meg - 3
meas ac dcoc_corner_hz when h=lim cross=1
let dcoc_corner_khz = dcoc_corner_hz/1000
print dcoc_corner_khz

* loop gain and peaking against the same circuit with its sense path open (ac1 is the run above)
alter lsensep = 1e9
alter lsensen = 1e9
ac dec 40 100 1e8
let sensitivity = ac1.closed/v(out_p,out_n)
let loop = 1/sensitivity - 1
let s_db = db(sensitivity)
let loop_db = db(loop)
meas ac peaking_db max s_db
meas ac loop_gain_100hz_db find loop_db at=100
meas ac loop_crossover_hz when loop_db=0 fall=1
let loop_phase = 180*cph(loop)/pi
meas ac loop_phase_deg find loop_phase when loop_db=0 fall=1
let phase_margin_deg = 180 + loop_phase_deg
let loop_crossover_khz = loop_crossover_hz/1000
print peaking_db loop_gain_100hz_db loop_crossover_khz phase_margin_deg
destroy all
alter lsensep = 1n
alter lsensen = 1n

tran 5n 75u
let vout = v(out_p) - v(out_n)

* the stand-in's offset current, drawn from vin_p less that from vin_n
let drawn = @m.xvan.msky130_fd_pr__nfet_01v8[id] + @m.xvbp.msky130_fd_pr__nfet_01v8[id] - @m.xvap.msky130_fd_pr__nfet_01v8[id] - @m.xvbn.msky130_fd_pr__nfet_01v8[id]
meas tran drawn_base find drawn at=0.99u
meas tran drawn_offset find drawn at=29.9u
meas tran drawn_overload find drawn at=54.9u
let offset_ua = 1e6*(drawn_offset - drawn_base)
let overload_ua = 1e6*(drawn_overload - drawn_base)
print offset_ua overload_ua

meas tran v_base find vout at=0.99u
meas tran v_open find vout at=1.05u
meas tran v_settled find vout at=29.9u
let open_mv = 1000*(v_open - v_base)
let residual_mv = 1000*(v_settled - v_base)

* settling to 1 mV of the final value after the 170 uA step
let error = abs(vout - v_settled)
meas tran t_last when error=1m cross=last from=1.05u to=29.9u
let settle_us = (t_last - 1u)*1e6
print open_mv residual_mv settle_us

* hold: the correction stays after the offset goes, so the output jumps by the correction
meas tran v_release find vout at=31.05u
meas tran v_held find vout at=39.9u
let held_mv = 1000*(v_release - v_base)
let hold_droop_mv = 1000*(v_held - v_release)

* precharge with hold still high: the correction returns to zero
meas tran v_precharged find vout at=40.9u
let precharged_mv = 1000*(v_precharged - v_base)
print held_mv hold_droop_mv precharged_mv

* ripple with the loop settled at zero offset, which shows any oscillation of the integrator
meas tran quiet_max max vout from=43u to=44.9u
meas tran quiet_min min vout from=43u to=44.9u
let quiet_ripple_mv = 1000*(quiet_max - quiet_min)
print quiet_ripple_mv

* overload: 300 uA holds the limiter at its bound, then the offset goes and the loop comes back
let limiter = v(xdc.yp) - v(xdc.yn)
meas tran v_overload find vout at=54.9u
meas tran limiter_overload find limiter at=54.9u
let steered = @m.xdc.xm4.msky130_fd_pr__nfet_01v8[id] - @m.xdc.xm3.msky130_fd_pr__nfet_01v8[id]
meas tran steered_overload find steered at=54.9u
meas tran v_end find vout at=74.9u
let overload_mv = 1000*(v_overload - v_base)
let limiter_overload_mv = 1000*limiter_overload
let steer_bound_ua = 1e6*steered_overload
let final_mv = 1000*(v_end - v_base)
let error_back = abs(vout - v_end)
meas tran t_back when error_back=1m cross=last from=55.05u to=74.9u
let recovery_us = (t_back - 55u)*1e6
print overload_mv limiter_overload_mv steer_bound_ua final_mv recovery_us
.endc
.end
