* pa1 and pa2 small-signal response behind a VGA stand-in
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

* first cell's outputs, behind its own 500 ohm loads
vgp gate_ps 0 dc {vdd - 0.215} ac 0.5
vgn gate_ns 0 dc {vdd - 0.215} ac -0.5
xrgp gate_ps gate_p 0 sky130_fd_pr__res_high_po_2p85 l=3.1
xrgn gate_ns gate_n 0 sky130_fd_pr__res_high_po_2p85 l=3.1

* supplies kept apart to read each stage's current
vsup1 vdd vdd_pa1 0
vsup2 vdd vdd_pa2 0

* shaping code through 1 kohm, stepped from 0 to 3 below
vsh0 sh0s 0 dc 0
vsh1 sh1s 0 dc 0
rsh0 sh0s sh0 1k
rsh1 sh1s sh1 1k

xpa1 vin_p vin_n mid_p mid_n 0 sh0 sh1 0 vbn vdd_pa1 0 pa wi=16 nfi=4 ntail=30 lload=10.46 ldeg=4.1 wcs=60 wcst=21.6 wcl=6.7 wtr=11.5 wm=2 weq=4 wsw=160 nfsw=32
* 40 um of met1 between the stages
cwmp mid_p 0 8f
cwmn mid_n 0 8f
xpa2 mid_p mid_n out_p out_n 0 sh0 sh1 0 vbn vdd_pa2 0 pa

* pa2 loads: two slicers at 15 fF a side each, pkdet, dcoc and 60 um of met1
cslp out_p 0 30f
csln out_n 0 30f
cwop out_p 0 12f
cwon out_n 0 12f
xpk out_p out_n pk ref vbn vdd 0 pkdet
xdc out_p out_n vin_p vin_n 0 vdd vbn vdd 0 dcoc

.control
op
let vga_cm = (v(vin_p)+v(vin_n))/2
let pa1_cm = (v(mid_p)+v(mid_n))/2
let pa2_cm = (v(out_p)+v(out_n))/2
let pa1_current_ma = 1000*i(vsup1)
let pa2_current_ma = 1000*i(vsup2)
let pa1_gmid = @m.xpa1.xm1.msky130_fd_pr__nfet_01v8[gm]/@m.xpa1.xm1.msky130_fd_pr__nfet_01v8[id]
let pa2_gmid = @m.xpa2.xm1.msky130_fd_pr__nfet_01v8[gm]/@m.xpa2.xm1.msky130_fd_pr__nfet_01v8[id]
print vga_cm pa1_cm pa2_cm pa1_current_ma pa2_current_ma pa1_gmid pa2_gmid

let supply = v(vdd)
set supply = "$&supply"
destroy all

* each shaping code, its figures named by it
foreach shape 0 1 2 3
  let level0 = $supply*($shape - 2*floor($shape/2))
  let level1 = $supply*floor($shape/2)
  alter vsh0 dc = $&level0
  alter vsh1 dc = $&level1
  ac dec 40 1e6 20e9
  let g1 = db(v(mid_p,mid_n)/v(vin_p,vin_n))
  let g2 = db(v(out_p,out_n)/v(mid_p,mid_n))
  let gp = db(v(out_p,out_n)/v(vin_p,vin_n))
  meas ac pa1_gain_100m_code{$shape} find g1 at=100e6
  meas ac pa2_gain_100m_code{$shape} find g2 at=100e6
  meas ac pair_gain_100m_code{$shape} find gp at=100e6
  meas ac pair_gain_1g_code{$shape} find gp at=1e9
  meas ac pair_gain_2g_code{$shape} find gp at=2e9
  meas ac pair_peak_code{$shape} max gp from=100e6 to=20e9
  let lim = pair_gain_100m_code{$shape} - 3
  meas ac pair_f3db_code{$shape} when gp=lim fall=last
  let boost = pair_gain_1g_code{$shape} - pair_gain_100m_code{$shape}
  echo "pair_boost_1g_code{$shape} = $&boost"
  destroy all
end
.endc
.end
