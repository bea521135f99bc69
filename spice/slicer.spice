* StrongARM slicer with 6-bit offset trim and retiming latch
.subckt slicer inp inn clk rclk t0 t1 t2 t3 t4 t5 out vbn vdd vss

* tail and input pair
* The kit's mismatch model gives a 2/0.15 pair 15.9 mV sigma, so the pair is
* 4/0.2 (7.6 mV). With the latch pair below the slicer comes to 11.2 mV sigma
* (slicer_trim, tt, 20 samples), which the +-42 mV trim covers at 3.5 sigma.
xm0 src clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 x1 inp src vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 x2 inn src vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regeneration
* The NMOS pair's offset reaches the input at full weight, hence 3/0.3.
xm3 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate, 5 um of met1 from each output to its buffer
cwo1 o1 vss 0.5f
cwo2 o2 vss 0.5f

* reset
* o1/o2 must be fully back at vdd before the next decision. With 0.84 um
* resets the residue gave 3 mV of hysteresis (slicer_trim deck, tt), with
* 1.2 um none is seen.
xm7 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm8 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm9 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm10 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim pair
* The trim acts through a second pair so that no switch loads x1/x2. Those
* nodes are very sensitive, as 0.2 fF more on x1 moves the threshold by
* 7.6 mV (slicer_trim deck, tt). 2/0.54 has a quarter of the input pair's
* gain and adds 1.5 mV sigma.
xma1 x1 v1 src vss sky130_fd_pr__nfet_01v8 w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2 x2 v2 src vss sky130_fd_pr__nfet_01v8 w=2 l=0.54 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim reference
* One unit device from vbn, scaled down 10:1 in the PMOS mirror.
xmb0 pb vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2 vtr pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3 vtr vtr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16

* trim DAC
* Bit k steers 2^k units of 0.41 uA into v1 when set and into v2 when clear,
* so the total (26 uA) and the common mode of v1/v2 (1.52 V) stay fixed.
* The 7.2 kohm legs give 1.39 mV per code at the input (slicer_trim, tt).
* Raising the code raises the threshold.
xrc vdd vc vss sky130_fd_pr__res_high_po_0p35 l=6.17
xr1 vc v1 vss sky130_fd_pr__res_high_po_0p35 l=6.23
xr2 vc v2 vss sky130_fd_pr__res_high_po_0p35 l=6.23
xmu0 n0 vtr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu1 n1 vtr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xmu2 n2 vtr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xmu3 n3 vtr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xmu4 n4 vtr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xmu5 n5 vtr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32
xmn0 v1 t0 n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1 v1 t1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 v1 t2 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 v1 t3 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 v1 t4 n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn5 v1 t5 n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp0 v2 t0 n0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 v2 t1 n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 v2 t2 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 v2 t3 n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4 v2 t4 n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp5 v2 t5 n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* About 34 fF on each DAC output swamps the unequal switch parasitics, which
* otherwise turn the clock kickback through the trim pair into offset.
xmc1 vss v1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 vss v2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffers
* The SR latch is kept off o1/o2 because its state-dependent gate load made
* the threshold follow the previous decision.
xmi1 i1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmi2 i1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi3 i2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmi4 i2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch
* Set and reset pull down through 1.5 um against 1.2 um keepers.
xms1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xms2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3 q i2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xms4 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xms5 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms6 qb i1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wire estimate, 10 um of met1 to the retiming latch
cwq q vss 1f

* retiming latch, transparent while rclk is low
xmr1 rclkb rclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr2 rclkb rclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3 r1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmr4 lat rclk r1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmr5 lat rclkb r2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr6 r2 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output, sized for the demux inputs and 50 um of wire
xmr7 out lat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr8 out lat vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends slicer
