* 1:8 demultiplexer for the two slicer streams

* C2MOS latch, transparent while en is high
.subckt demux_latch d q en enb vdd vss
xm1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 q enb a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3 q en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux_latch

* 1:2 cell. early takes d at the rising edge of ck, inverted, and late takes
* d at the falling edge. Both change just after the falling edge, so the next
* stage can sample them on either edge of a clock at half the rate.
.subckt demux_cell d early late ck ckb vdd vss
x1 d l1 ck ckb vdd vss demux_latch
x2 l1 late ckb ck vdd vss demux_latch
x3 d e1 ckb ck vdd vss demux_latch
x4 e1 e2 ck ckb vdd vss demux_latch
x5 e2 early ckb ck vdd vss demux_latch
.ends demux_cell

.subckt demux_inv d q vdd vss
xm1 q d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 q d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux_inv

* output gate, q = !d while rst is low. The series PMOS are 1.68 um so that
* rising and falling edges into 10 fF are alike.
.subckt demux_nor d rst q vdd vss
xm1 a rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2 q d a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm3 q d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux_nor

.subckt demux da db clk500 clk250 rst_n d0 d1 d2 d3 d4 d5 d6 d7 clko vdd vss

* clock complements for ten and twenty latches
xmc1 c500b clk500 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmc2 c500b clk500 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc3 c250b clk250 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc4 c250b clk250 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire estimate, 50 um of met1 along each first-stage clock
cw500 clk500 vss 5f
cw500b c500b vss 5f
* wire estimate, 100 um of met1 along each second-stage clock
cw250 clk250 vss 10f
cw250b c250b vss 10f

* first stage on clk500
* Both streams change just after CLK falls and clk500 follows CLK's rising
* edge, so each clk500 edge samples in the middle of a bit. The early outputs
* are inverted back here.
xa1 da ae_n al clk500 c500b vdd vss demux_cell
xia1 ae_n ae vdd vss demux_inv
xb1 db be_n bl clk500 c500b vdd vss demux_cell
xib1 be_n be vdd vss demux_inv

* second stage on clk250
* The first stage changes just after clk500 falls, half a clk500 period from
* the clk250 edges. Here the late outputs are inverted so that every bit
* leaves this stage inverted.
xa2 ae a0_n a2 clk250 c250b vdd vss demux_cell
xia2 a2 a2_n vdd vss demux_inv
xa3 al a1_n a3 clk250 c250b vdd vss demux_cell
xia3 a3 a3_n vdd vss demux_inv
xb2 be b0_n b2 clk250 c250b vdd vss demux_cell
xib2 b2 b2_n vdd vss demux_inv
xb3 bl b1_n b3 clk250 c250b vdd vss demux_cell
xib3 b3 b3_n vdd vss demux_inv

* outputs, low while rst_n is low
* A takes the first bit of each pair because it samples half a UI before B.
* Within each stream the clk500 rising edge comes before the falling one, and
* the clk250 rising edge before the falling one, so d0 is the oldest bit.
xmr1 rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr2 rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo0 a0_n rst d0 vdd vss demux_nor
xo1 b0_n rst d1 vdd vss demux_nor
xo2 a1_n rst d2 vdd vss demux_nor
xo3 b1_n rst d3 vdd vss demux_nor
xo4 a2_n rst d4 vdd vss demux_nor
xo5 b2_n rst d5 vdd vss demux_nor
xo6 a3_n rst d6 vdd vss demux_nor
xo7 b3_n rst d7 vdd vss demux_nor

* clko, the lane's clk250 for the logic
xmk1 kb clk250 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmk2 kb clk250 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk3 clko kb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk4 clko kb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends demux
