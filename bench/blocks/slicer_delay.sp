* slicer clock-to-output delay
.param vcm=1.5 vamp=0.15

vdd vdd 0 {vdd}

* bias
ibn vdd vbn 50u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clock, rising at 1.025 ns + k ns
vck cks 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rck cks ck 50

* trim code 32 through 1 kohm
vt5 t5s 0 {vdd}
rt5 t5s t5 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k

* +-vamp differential, toggling at every falling clock edge, 80 ps edges
vip ips 0 pulse({vcm-vamp/2} {vcm+vamp/2} 1.485n 80p 80p 920p 2n)
vin ins 0 pulse({vcm+vamp/2} {vcm-vamp/2} 1.485n 80p 80p 920p 2n)
rip ips inp 200
rin ins inn 200

* A retimes on the clock's low phase, B is always transparent
xa inp inn ck ck t0 t1 t2 t3 t4 t5 outa vbn vdd 0 slicer
xb inp inn ck 0 t0 t1 t2 t3 t4 t5 outb vbn vdd 0 slicer
* demux input and 50 um of wire
cla outa 0 10f
clb outb 0 10f

.control
* 150 mV is the regulated swing, 5 mV checks that a small input resolves in time
foreach vamp 0.15 0.005
  alterparam vamp = $vamp
  reset
  tran 2p 12n
  meas tran tr when v(ck)=0.9 rise=8
  meas tran tf when v(ck)=0.9 fall=1 td=$&tr
  meas tran tq when v(xb.q)=0.9 cross=1 td=$&tr
  meas tran tb when v(outb)=0.9 cross=1 td=$&tr
  meas tran ta when v(outa)=0.9 cross=1 td=$&tr
  meas tran tr2 when v(ck)=0.9 rise=9
  meas tran tq2 when v(xb.q)=0.9 cross=1 td=$&tr2
  let sr_ps = 1e12*max(tq - tr, tq2 - tr2)
  let clk_to_outb_ps = 1e12*(tb - tr)
  let clkfall_to_outa_ps = 1e12*(ta - tf)
  if $vamp > 0.01
    set tag = "large"
  else
    set tag = "small"
  end
  echo sr_delay_{$tag}_ps = $&sr_ps
  echo clk_to_outb_{$tag}_ps = $&clk_to_outb_ps
  echo clkfall_to_outa_{$tag}_ps = $&clkfall_to_outa_ps
end
.endc
.end
