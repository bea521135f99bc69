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
* M5 copies M3 (19 uA at code 255). M4 gives 42 uA at code 0, where vx is near 0 V.
xm4 vcp vx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 vcn vy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 vcp vcp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first Gilbert cell
* LVT pairs because the input sits at 1.2 V. The tail under them keeps 0.44 V
* against a vdsat of 0.23 V at code 0 in the low range (tt).
xa1p mn inp sa1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xa1n mp inn sa1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xb1p mp inp sb1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xb1n mn inn sb1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 20 times M6 and M7. The two tails sum to 0.86 to 0.96 mA over the codes at tt, and to 0.63 mA
* (ss_cold) to 1.17 mA (ff_cold) at the other locked corners. The sum is not held by the
* circuit: it is the two mirror outputs, which follow vctrl separately.
xta1 sa1 vcp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xtb1 sb1 vcn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
* 500 ohm in ngspice at tt, heads included
xrl1p vdd mp vss sky130_fd_pr__res_high_po_2p85 l=3.1
xrl1n vdd mn vss sky130_fd_pr__res_high_po_2p85 l=3.1

* second Gilbert cell
xa2p outn mp sa2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xa2n outp mn sa2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xb2p outp mp sb2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xb2n outn mn sb2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xta2 sa2 vcp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xtb2 sb2 vcn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
* With the DCOC's 0.15 mA a side the loads drop 0.30 V, and 0.41 V in the high range (front end,
* op, tt).
xrl2p vdd outp vss sky130_fd_pr__res_high_po_2p85 l=3.1
xrl2n vdd outn vss sky130_fd_pr__res_high_po_2p85 l=3.1

* range legs
* range_hi puts a leg of 0.6 of its tail's width beside each tail on the same gate voltage, so
* A and B of a cell rise by the same share and the gain law keeps its shape. The share is set by
* headroom in the high range at ss_hot: the first cell's tail keeps about 65 mV over Vdsat with
* these legs, and legs as wide as the tails left it at 46 mV (headroom bench). In the second cell
* the legs' current also lowers pa1's input, and pa1's tail keeps 54 mV at ss_hot. Each cell's
* two legs share one source switch, whose drop (11 to 26 mV over the corners) hardly moves with
* the code, because the legs' sum hardly does.
xla1 sa1 vcp ls1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xlb1 sb1 vcn ls1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xsw1 ls1 range_hi vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xla2 sa2 vcp ls2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xlb2 sb2 vcn ls2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xsw2 ls2 range_hi vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

.ends vga
