* clkbuf delay and duty cycle
vdd vdd 0 {vdd}

* bias for the slicer loads
ibn vdd vbn 50u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 1 GHz phases, 50 ps edges through 50 ohm
vcp cps 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
vcn cns 0 pulse({vdd} 0 1n 50p 50p 450p 1n)
rcp cps clkp 50
rcn cns clkn 50

vddc vddc 0 {vdd}
xdut clkp clkn cka ckb ckd vddc 0 clkbuf

* loads: both slicers at trim code 32 and the divider
vin inp 0 1.51
vip inn 0 1.49
vt5 t5s 0 {vdd}
rt5 t5s t5 1k
rtl tl 0 1k
vrst rsts 0 {vdd}
rrst rsts rst_n 1k
xsa inp inn cka cka tl tl tl tl tl t5 outa vbn vdd 0 slicer
xsb inp inn ckb 0 tl tl tl tl tl t5 outb vbn vdd 0 slicer
xdv ckd rst_n c500 c250 vdd 0 divider
cla outa 0 10f
clb outb 0 10f
cl5 c500 0 15f
cl2 c250 0 25f

* wire estimates, 50 um of met1 to each slicer and to the divider
cwa cka 0 5f
cwb ckb 0 5f
cwd ckd 0 5f

.control
tran 2p 12n

* delays and duty cycles in the eighth cycle
meas tran cka_rise trig v(clkp) val=0.9 rise=8 targ v(cka) val=0.9 rise=8
meas tran cka_fall trig v(clkp) val=0.9 fall=8 targ v(cka) val=0.9 fall=8
meas tran ckb_rise trig v(clkn) val=0.9 rise=8 targ v(ckb) val=0.9 rise=8
meas tran ckb_fall trig v(clkn) val=0.9 fall=8 targ v(ckb) val=0.9 fall=8
meas tran ckd_rise trig v(clkp) val=0.9 rise=8 targ v(ckd) val=0.9 rise=8
meas tran ckd_fall trig v(clkp) val=0.9 fall=8 targ v(ckd) val=0.9 fall=8
meas tran ka_r when v(cka)=0.9 rise=8
meas tran ka_f when v(cka)=0.9 fall=1 td=$&ka_r
meas tran ka_r2 when v(cka)=0.9 rise=9
meas tran kb_r when v(ckb)=0.9 rise=8
meas tran kb_f when v(ckb)=0.9 fall=1 td=$&kb_r
meas tran kb_r2 when v(ckb)=0.9 rise=9
meas tran kd_r when v(ckd)=0.9 rise=8
meas tran kd_f when v(ckd)=0.9 fall=1 td=$&kd_r
meas tran kd_r2 when v(ckd)=0.9 rise=9
meas tran tedge trig v(cka) val=0.36 rise=8 targ v(cka) val=1.44 rise=8
let cka_edge_ps = 1e12*tedge
meas tran clkbuf_supply avg i(vddc) from=4n to=12n
let clkbuf_current_ua = -1e6*clkbuf_supply
let clkp_to_cka_ps = 1e12*cka_rise
let clkp_to_cka_fall_ps = 1e12*cka_fall
let clkn_to_ckb_ps = 1e12*ckb_rise
let clkn_to_ckb_fall_ps = 1e12*ckb_fall
let clkp_to_ckd_ps = 1e12*ckd_rise
let duty_cka_pct = 100*(ka_f - ka_r)/(ka_r2 - ka_r)
let duty_ckb_pct = 100*(kb_f - kb_r)/(kb_r2 - kb_r)
let duty_ckd_pct = 100*(kd_f - kd_r)/(kd_r2 - kd_r)
print clkp_to_cka_ps clkp_to_cka_fall_ps clkn_to_ckb_ps clkn_to_ckb_fall_ps clkp_to_ckd_ps
print duty_cka_pct duty_ckb_pct duty_ckd_pct cka_edge_ps clkbuf_current_ua
.endc
.end
