* slicer trim threshold
.param vcm=1.5 code=32 vlo=-0.1 vhi=0.1 tramp=100n
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}

vdd vdd 0 {vdd}

* bias
ibn vdd vbn 50u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clock, rising at 1.025 ns + k ns
vck cks 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rck cks ck 50

* trim code through 1 kohm
vt0 t0s 0 {b0*vdd}
vt1 t1s 0 {b1*vdd}
vt2 t2s 0 {b2*vdd}
vt3 t3s 0 {b3*vdd}
vt4 t4s 0 {b4*vdd}
vt5 t5s 0 {b5*vdd}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k

* differential ramp from vlo to vhi, 200 ohm a side like the pa2 loads
vip ips 0 pwl(0 {vcm+vlo/2} 8n {vcm+vlo/2} {8n+tramp} {vcm+vhi/2})
vin ins 0 pwl(0 {vcm-vlo/2} 8n {vcm-vlo/2} {8n+tramp} {vcm-vhi/2})
rip ips inp 200
rin ins inn 200

xdut inp inn ck ck t0 t1 t2 t3 t4 t5 out vbn vdd 0 slicer
* demux input and 50 um of wire
cl out 0 10f

.control
* A coarse ramp (2 mV/ns) finds the threshold, then a fine one (0.4 mV/ns)
* resolves it. The fine ramp starts 8 mV below the coarse result so that the
* slicer has settled to zeros before the crossing, whatever its start state.
foreach code 0 32 63
  alterparam code = $code
  alterparam vlo = -0.1
  alterparam vhi = 0.1
  alterparam tramp = 100n
  reset
  tran 5p 109n
  meas tran tx when v(out)=0.9 rise=1 td=9n
  let tk = 1.025n + floor((tx - 1.525n)/1n)*1n
  let vlast = -0.1 + 0.2*(tk - 1n - 8n)/100n
  let vlow = vlast - 0.008
  let vhigh = vlast + 0.004
  set vlow = "$&vlow"
  alterparam vlo = $&vlow
  alterparam vhi = $&vhigh
  alterparam tramp = 30n
  reset
  tran 5p 39n
  meas tran tx when v(out)=0.9 rise=1 td=9n
  let tk = 1.025n + floor((tx - 1.525n)/1n)*1n
  let th = 1000*($vlow + 0.012*(tk - 0.5n - 8n)/30n)
  echo "threshold_code$code = $&th"
  set th$code = "$&th"
end
let lsb = ($th63 - $th0)/63
let range_low = $th0 - $th32
let range_high = $th63 - $th32
echo "trim_lsb_mv = $&lsb"
echo "trim_range_low_mv = $&range_low"
echo "trim_range_high_mv = $&range_high"
echo "offset_untrimmed_mv = $th32"
.endc
.end
