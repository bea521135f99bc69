* idac transfer, every code in turn
xbias vbn vbp vneg vdd 0 bias
xidac c0 c1 c2 c3 c4 c5 c6 c7 vctrl vneg vddi 0 idac
vdd vdd 0 {vdd}
vsense vdd vddi 0

* code counter, one code every 50 ns, each bit through 1 kohm
vc0 cd0 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rc0 cd0 c0 1k
vc1 cd1 0 pulse(0 {vdd} 100n 100p 100p 99.9n 200n)
rc1 cd1 c1 1k
vc2 cd2 0 pulse(0 {vdd} 200n 100p 100p 199.9n 400n)
rc2 cd2 c2 1k
vc3 cd3 0 pulse(0 {vdd} 400n 100p 100p 399.9n 800n)
rc3 cd3 c3 1k
vc4 cd4 0 pulse(0 {vdd} 800n 100p 100p 799.9n 1600n)
rc4 cd4 c4 1k
vc5 cd5 0 pulse(0 {vdd} 1600n 100p 100p 1599.9n 3200n)
rc5 cd5 c5 1k
vc6 cd6 0 pulse(0 {vdd} 3200n 100p 100p 3199.9n 6400n)
rc6 cd6 c6 1k
vc7 cd7 0 pulse(0 {vdd} 6400n 100p 100p 6399.9n 12800n)
rc7 cd7 c7 1k

* load, the NEG of the vga
xm1 vx vneg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 vy vctrl vx 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm3 vy vy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate, 150 um of met2 from the idac to the vga
cwctrl vctrl 0 15f

.control
op
let idac_idd_ua = i(vsense)*1e6
print idac_idd_ua

tran 1n 12800n
* sample each code 5 ns before the next one starts
linearize v(vctrl)
let samples = vector(256)
let n = 0
while n < 256
  let index = n*50 + 45
  let samples[n] = v(vctrl)[index]
  let n = n + 1
end

let vctrl_code0 = samples[0]
let vctrl_code1 = samples[1]
let vctrl_code2 = samples[2]
let vctrl_code16 = samples[16]
let vctrl_code64 = samples[64]
let vctrl_code127 = samples[127]
let vctrl_code128 = samples[128]
let vctrl_code192 = samples[192]
let vctrl_code254 = samples[254]
let vctrl_code255 = samples[255]
print vctrl_code0 vctrl_code1 vctrl_code2 vctrl_code16 vctrl_code64
print vctrl_code127 vctrl_code128 vctrl_code192 vctrl_code254 vctrl_code255

* steps in LSB of the end-point line
let lsb_mv = (samples[255] - samples[0])/255*1e3
let steps = (samples[1,255] - samples[0,254])*1e3/lsb_mv
let step_min_lsb = vecmin(steps)
let step_max_lsb = vecmax(steps)
let monotonic = step_min_lsb gt 0
print lsb_mv step_min_lsb step_max_lsb monotonic
.endc
.end
