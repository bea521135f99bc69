* pdcomp: clocked comparator for the peak detector
.subckt pdcomp pk ref clk out vdd vss

* clock buffers for the output latch
xic1 clkb clk vdd vss pdcomp_inv
xic2 clkd clkb vdd vss pdcomp_inv

* StrongARM latch, evaluates while clk is high
* 32 um2 inputs give about 1.4 mV sigma, 0.15 mV at pkdet's hold behind its gain of 9.5. At 16 um2
* the regulated swing spread 1.69 % sigma against 1.63 % (front_offset, 20 samples, tt).
xm0 tl clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 x1 pk tl vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm2 x2 ref tl vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm3 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch buffers
* Without them the SR latch loaded o1 and o2 according to its state, which gave 3 mV of hysteresis.
xib1 p1 o1 vdd vss pdcomp_inv
xib2 p2 o2 vdd vss pdcomp_inv

* SR latch, q high for pk above ref
xno1 q p2 qb vdd vss pdcomp_nor2
xno2 qb p1 q vdd vss pdcomp_nor2

* output latch, transparent while clk is low
* out moves 180 to 200 ps after clk falls, half a cycle from the capturing edge (pdcomp_tran, tt).
xtgin_n q clkb lat vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgin_p q clkd lat vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xil1 latb lat vdd vss pdcomp_inv
xil2 latf latb vdd vss pdcomp_inv
xtgfb_n latf clkd lat vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtgfb_p latf clkb lat vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output driver
xio out latb vdd vss pdcomp_inv_x4
.ends pdcomp

.subckt pdcomp_inv y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pdcomp_inv

.subckt pdcomp_inv_x4 y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends pdcomp_inv_x4

.subckt pdcomp_nor2 y a b vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pdcomp_nor2
