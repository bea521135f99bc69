* DCOC loop around pa1 and pa2 with a stepped VGA offset current
vdd vdd 0 {vdd}

* bias
ibn vdd vbn 50u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* VGA stand-in: 450 ohm kit loads, 456 uA a side plus the dcoc's own 100 uA gives 1.55 V
xrvp vdd vin_p 0 sky130_fd_pr__res_high_po_5p73 l=6.65
xrvn vdd vin_n 0 sky130_fd_pr__res_high_po_5p73 l=6.65
ivp vin_p 0 dc 456u ac 0.5m
ivn vin_n 0 dc 456u ac -0.5m
* Gilbert-cell drains and 30 um of met1
cwvp vin_p 0 25f
cwvn vin_n 0 25f

* VGA offset current: steps to ioff at 1 us and back to zero at 17 us
.param ioff=170u
ioffp vin_p 0 pwl(0 0 1u 0 1.001u {ioff/2} 17u {ioff/2} 17.001u 0)
ioffn vin_n 0 pwl(0 0 1u 0 1.001u {-ioff/2} 17u {-ioff/2} 17.001u 0)

* pa_mute (hold) at 16 us and rst_n (pre_n) released at 200 ns, from logic drivers
vhold hold_src 0 pwl(0 0 16u 0 16.001u {vdd})
rhold hold_src hold 1k
vpre pre_src 0 dc {vdd} pwl(0 0 200n 0 201n {vdd})
rpre pre_src pre_n 1k

* dcoc supply apart, its output pair draws the rest through the VGA loads
vsup vdd vdd_dc 0

xpa1 vin_p vin_n mid_p mid_n 0 vbn vdd 0 pa wi=16 nfi=4 ntail=30 lload=10.46 ldeg=4.1 wcs=70 wcl=33 wm=2 weq=4
* 40 um of met1 between the stages
cwmp mid_p 0 8f
cwmn mid_n 0 8f
xpa2 mid_p mid_n out_p out_n 0 vbn vdd 0 pa

* pa2 loads: two slicers at 15 fF a side each, pkdet and 60 um of met1
cslp out_p 0 30f
csln out_n 0 30f
cwop out_p 0 12f
cwon out_n 0 12f
xpk out_p out_n pk ref vbn vdd 0 pkdet
xdc out_p out_n vin_p vin_n hold pre_n vbn vdd_dc 0 dcoc

.control
op
let dcoc_current_ua = 1e6*(i(vsup) + @m.xdc.xmt2.msky130_fd_pr__nfet_01v8[id])
let steer_max_ua = 1e6*@m.xdc.xmt2.msky130_fd_pr__nfet_01v8[id]
let vga_cm = (v(vin_p)+v(vin_n))/2
print dcoc_current_ua steer_max_ua vga_cm

* closed-loop lower corner, pa2 output against a current at the VGA loads
ac dec 20 1e3 1e8
let h = db(v(out_p,out_n))
meas ac h_20meg find h at=20e6
let lim = h_20meg - 3
meas ac dcoc_corner_hz when h=lim cross=1
let dcoc_corner_khz = dcoc_corner_hz/1000
print dcoc_corner_khz

tran 5n 25u
let vout = v(out_p)-v(out_n)
meas tran v_base find vout at=0.99u
meas tran v_open find vout at=1.05u
meas tran v_settled find vout at=15.9u
meas tran v_release find vout at=17.05u
meas tran v_held find vout at=25u
let open_mv = 1000*(v_open - v_base)
let residual_mv = 1000*(v_settled - v_base)
let removed_pct = 100*(1 - residual_mv/open_mv)
let hold_recovery_mv = 1000*(v_held - v_release)
print open_mv residual_mv removed_pct hold_recovery_mv
.endc
.end
