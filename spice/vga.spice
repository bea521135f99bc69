* vga: NEG, level shifter and two pseudo-folded Gilbert cells
.subckt vga inp inn outp outn vctrl vneg range_hi vdd vss

* NEG
* M1 matches the vneg diode in the bias block, so it saturates at about 11 uA. At code 255 it is
* 36 mV over Vdsat at tt and 43 to 108 mV at the cold corners, but 43 mV under at ss_hot, so at
* 105 C the top codes end in the linear region (op, every locked corner).
xm1 vx vneg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LVT keeps vctrl well inside the idac's compliance at 1.71 V. A narrow M2 moves the
* dB-linear window up against the top of the gain curve (front_ac, every corner): at
* w=4 the window started 8 to 13 dB below the gain at code 0, at 1.25 um 0.8 to 2.2 dB.
xm2 vy vctrl vx vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* Weak diode, so vy falls to 0.28 V at 11 uA and M2 leaves saturation about
* where M1 enters it. That keeps the linear region III short.
xm3 vy vy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shifter
* M5 copies M3 (19 uA at code 255). M4 gives 42 uA at code 0, where vx is near 0 V, and keeps
* 53 mV over Vdsat there at ss_hot, the least of the lane's tails at the locked corners (headroom
* bench, every code, CI run of 0fc6aa2).
xm4 vcp vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 vcn vy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 vcp vcp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first Gilbert cell
* LVT pairs because the input sits at 1.2 V. At 16 um they ran at 26 uA/um, so deep in
* velocity saturation that 60 % more current gave them only about 1.3 dB. At 24 um each cell
* gains 1.3 to 1.5 dB at every code, and the tail node rises by about 35 mV, which makes room
* for legs as wide as the tails (see the range legs).
xa1p mn inp sa1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xa1n mp inn sa1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xb1p mp inp sb1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xb1n mn inn sb1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 20 times M6 and M7. The two tails sum to 0.86 to 0.96 mA over the codes at tt, and to 0.63 mA
* (ss_cold) to 1.17 mA (ff_cold) at the other locked corners. The sum is not held by the
* circuit: it is the two mirror outputs, which follow vctrl separately.
xta1 sa1 vcp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xtb1 sb1 vcn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
* 500 ohm in ngspice at tt, heads included
xrl1p vdd mp vss sky130_fd_pr__res_high_po_2p85 l=3.1
xrl1n vdd mn vss sky130_fd_pr__res_high_po_2p85 l=3.1

* second Gilbert cell
* As wide as the first cell's pairs, for the same reason. The first cell's outputs then carry
* 20 fF of wiring a side (extracted).
xa2p outn mp sa2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xa2n outp mn sa2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xb2p outp mp sb2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xb2n outn mn sb2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xta2 sa2 vcp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xtb2 sb2 vcn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
* With the DCOC's 0.15 mA a side the loads drop 0.30 V in both ranges, because the bleed below
* carries the legs' current in the high range (headroom bench op, tt).
xrl2p vdd outp vss sky130_fd_pr__res_high_po_2p85 l=3.1
xrl2n vdd outn vss sky130_fd_pr__res_high_po_2p85 l=3.1

* range legs
* Each leg has its tail's drain and source and a gate on a switched copy of vcp or vcn, so no
* switch drop degenerates it and A and B of a cell rise by the same share: 1.000 in the first
* cell and 0.600 in the second at codes 0, 128 and 255 (headroom bench op, tt, extracted). With
* one source switch for a cell's two legs B rose by 0.47 and A by 0.55. The first cell's legs
* copy its tails, which leaves tail and leg 69 mV over Vdsat at ss_hot (headroom bench, code 0,
* high range, extracted). The second cell's legs stay at 0.6, because 1.0 there gave only 0.36 dB
* more at ss_low_rc with the 16 um pairs, for two thirds more bleed current and output capacitance.
xla1 sa1 vcpl1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xlb1 sb1 vcnl1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xla2 sa2 vcpl2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xlb2 sb2 vcnl2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* leg gate switches
* Each cell's set has its own inverter, because the block gets range_hi alone. The pull-downs
* hold the leg gates at vss in the low range, where the pass switches' leakage would otherwise
* charge them towards vcp and vcn.
xga1 vcpl1 range_hi vcp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xza1 vcpl1 range_lo1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xzb1 vcnl1 range_lo1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgb1 vcnl1 range_hi vcn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin1 range_lo1 range_hi vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xip1 range_lo1 range_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xga2 vcpl2 range_hi vcp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xza2 vcpl2 range_lo2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xzb2 vcnl2 range_lo2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgb2 vcnl2 range_hi vcn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin2 range_lo2 range_hi vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xip2 range_lo2 range_hi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output bleed
* In the high range the bleed pfets carry the second cell's leg current to its outputs, so the
* loads' current stays put and the output common mode moves by 19.8 mV or less at every code at
* the locked corners, against 0.11 to 0.12 V without them (headroom bench, extracted, CI run of
* 0fc6aa2). The replica copies the legs at a twentieth of the tails on their own switched
* gates, so the bleed follows the code, the corner and the range. The diode drops about 0.9 V
* and the outputs 0.3 V, which the short length turns into a mirror gain of 5.6 to 6.7 for a width
* ratio of 8, so a side's bleed is 0.83 (ss_cold) to 1.07 (ss_hot) of that side's leg current.
* The outputs keep 84 mV over Vdsat at ss_hot (headroom bench, code 0). The first cell has no
* bleed, because its loads drop only 0.17 V at ss_cold and a bleed there could not keep its own
* headroom. Its outputs fall by 0.17 to 0.24 V in the high range, which still leaves the second
* cell's tails 125 mV over Vdsat (headroom bench, every code, ss_hot).
xra vbl vcpl2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb vbl vcnl2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
xbp outp vbl vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xbn outn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

.ends vga
