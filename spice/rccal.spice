* rccal: RC replica of the post-amplifiers' load poles for the shaping calibration

* The replica node rc is precharged to vdd while clk250 is high and clk500 low, then discharges
* for the next high phase of clk500 (about 0.95 ns) through a res_high_po_5p73 resistor, the
* loads' own type, into NMOS-gate capacitors that sh0 and sh1 switch as in the post-amplifiers,
* and then holds. While clk500 and clk250 are both low, transmission gates copy rc onto rep and
* 0.6 of vdd from a divider onto ref. Both hold from clk500's rising edge until pdcomp decides
* at clk250's rising edge, so rep is above ref when R times C at the present code is too slow.
.subckt rccal clk500 clk250 sh0 sh1 rep ref vdd vss

* clk500 inverted
xc500n c500b clk500 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc500p c500b clk500 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge gate, low while clk250 is high and clk500 low
xpren1 preb clk250 pn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpren2 pn c500b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprep1 preb clk250 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprep2 preb c500b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clk250 taken at clk500's falling edge, high from the precharge to the end of the discharge
xmaster clk250 m1 clk500 c500b vdd vss rccal_latch
xslave m1 late c500b clk500 vdd vss rccal_latch

* discharge gate, high while clk500 and late are high
xdisn1 disb clk500 dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdisn2 dn late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdisp1 disb clk500 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdisp2 disb late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdisin dis disb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdisip dis disb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* track gate, high while clk500 and clk250 are low
xtrkn1 trk clk500 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrkn2 trk clk250 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrkp1 tp clk500 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrkp2 trk clk250 tp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrkbn trkb trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrkbp trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
* rc reaches vdd within 3 mV in the 1 ns window at every corner (rccal bench).
xpre rc preb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=41.16 ps=51.45

* replica resistor and discharge switch
* 1.66 kohm at tt. The switch is wide because its resistance is the one part of the discharge
* path that does not follow the poly.
xrr rc rd vss sky130_fd_pr__res_high_po_5p73 l=28
xdis rd dis vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=41.16 ps=51.45

* replica capacitors
* The same unit as the post-amplifiers' switched loads (L = 1 um, 8 fingers a unit, switches a
* quarter of the width), binary weighted. rc holds 1.11 pF at code 0 and 0.12 pF more a step
* (tt, 1.4 V), so each step is about 11 % of R times C. That step and R place the codes of the
* corners with 2.6 % or more to the nearest threshold (rccal bench, seven corners).
xcf vss rc vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
xc0 rs0 rc rs0 vss sky130_fd_pr__nfet_01v8 w=20.5 l=1 nf=8 ad=2.9725 as=3.7156 pd=22.82 ps=28.525
xs0 rs0 sh0 vss vss sky130_fd_pr__nfet_01v8 w=5.125 l=0.15 ad=1.4863 as=1.4863 pd=10.83 ps=10.83
xc1 rs1 rc rs1 vss sky130_fd_pr__nfet_01v8 w=41 l=1 nf=16 ad=5.945 as=6.6881 pd=45.64 ps=51.345
xs1 rs1 sh1 vss vss sky130_fd_pr__nfet_01v8 w=10.25 l=0.15 ad=2.9725 as=2.9725 pd=21.08 ps=21.08

* reference divider, 0.6 of vdd from five equal legs
xrd1 vdd ra vss sky130_fd_pr__res_high_po_0p69 l=20
xrd2 ra vm vss sky130_fd_pr__res_high_po_0p69 l=20
xrd3 vm rb vss sky130_fd_pr__res_high_po_0p69 l=20
xrd4 rb rbb vss sky130_fd_pr__res_high_po_0p69 l=20
xrd5 rbb vss vss sky130_fd_pr__res_high_po_0p69 l=20
* 1.3 pF, so each track phase takes ref's charge without moving vm
xcvm vss vm vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* track and hold onto the comparator's inputs
* rep and ref see the same gates and the same hold capacitance, so pdcomp's kickback, which
* moves both by some 0.3 V when it evaluates, stays common mode.
xtgrn rc trk rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgrp rc trkb rep vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xchr vss rep vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xtgfn vm trk ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgfp vm trkb ref vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xchf vss ref vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
.ends rccal

* C2MOS latch, inverting, transparent while en is high
.subckt rccal_latch d q en enb vdd vss
xm1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2 q enb a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3 q en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rccal_latch
