* divider reset release and edge timing
.param trst=10.3n

vdd vdd 0 {vdd}

* ckd stand-in, rising at 1.025 ns + k ns
vck cks 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rck cks ck 50

* asynchronous reset release through 1 kohm
vrst rsts 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})
rrst rsts rst_n 1k

xdut ck rst_n clk500 clk250 vdd 0 divider
* demux clock inputs and 50 um of wire
cl5 clk500 0 15f
cl2 clk250 0 25f

.control
* three release times: mid-cycle, at a falling edge of ck, just before a rising edge
compose release values 10.3n 10.5n 10.98n
foreach k 1 2 3
  let trel = release[$k - 1]
  alterparam trst = $&trel
  reset
  tran 2p 24n
  meas tran high500 max v(clk500) from=5n to=$&trel
  meas tran high250 max v(clk250) from=5n to=$&trel
  meas tran first500 when v(clk500)=0.9 rise=1
  meas tran first250 when v(clk250)=0.9 rise=1
  let wait_ns = 1e9*(first500 - trel)
  let order_ps = 1e12*(first250 - first500)
  echo clk500_max_in_reset_{$k}_v = $&high500
  echo clk250_max_in_reset_{$k}_v = $&high250
  echo release_to_clk500_{$k}_ns = $&wait_ns
  echo clk500_to_clk250_{$k}_ps = $&order_ps
end
meas tran tck1 when v(ck)=0.9 rise=16
meas tran tck2 when v(ck)=0.9 rise=17
meas tran t500a when v(clk500)=0.9 cross=1 td=16n
meas tran t500b when v(clk500)=0.9 cross=1 td=17n
meas tran t250 when v(clk250)=0.9 cross=1 td=16n
let ck_to_clk500_a_ps = 1e12*(t500a - tck1)
let ck_to_clk500_b_ps = 1e12*(t500b - tck2)
let ck_to_clk250_ps = 1e12*(t250 - tck1 - 1n*floor((t250 - tck1)/1n))
meas tran div_supply avg i(vdd) from=14n to=22n
let divider_current_ua = -1e6*div_supply
print ck_to_clk500_a_ps ck_to_clk500_b_ps ck_to_clk250_ps divider_current_ua
.endc
.end
