* Input common-mode reference, 1.2 V from a 1.8 V supply
.subckt vcmref vcm vbn vdd vss

* Divider, 2/3 of vdd
* three equal 73.5 kohm legs, 8 uA
xrtop vdd ref vss sky130_fd_pr__res_xhigh_po_0p69 l=23.3
xrmid ref mid vss sky130_fd_pr__res_xhigh_po_0p69 l=23.3
xrbot mid vss vss sky130_fd_pr__res_xhigh_po_0p69 l=23.3
* 0.81 pF against 49 kohm, supply noise filtered above 4 MHz
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Error amplifier
* LVT pair so the tail stays above 0.3 V at ss_cold, where vcm is 1.14 V
* LVT load, because a regular PMOS diode drops so much at this current that the pair would leave saturation
* Tail at L = 1 um like xmshed, so their ratio holds over corners. 7.2 um gives 50 uA from the unit vbn.
xmtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.09 as=2.09 pd=15.0 ps=15.0
xmsense fold vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmref gate ref tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfold fold fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmmirror gate fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output stage, 50 uA standing
* 100 um at minimum length sources 12 mA into the coupling capacitors at power-up (vcmref_startup, tt).
xmout vcm gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmsink vcm vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Miller compensation, 0.40 pF
* 3.35 kohm keeps the zero in the left half plane (1/gm of xmout is 1.3 kohm) and buys back
* the phase that xmcopy's gate costs on the fold node, 64 degrees or more with the pads alone
* (loop gain broken at xmsense's gate, every corner)
xrzero gate comp vss sky130_fd_pr__res_high_po_0p69 l=6
xccomp comp vcm sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Sink
* A line common mode above vcm pushes current into this node. xmcopy repeats the sense side's
* current and xmshed takes 0.62 of the tail away from it, so pull stays low until the pair has
* tipped past 62:38. xmpull reaches 100 uA 23 to 31 mV above the set point over the corners,
* and below that xmsink alone holds the standing current. The onset keeps about 4 sigma of
* mismatch (4.8 mV, 20 samples at ff_cold) clear of the set point, because past it both output
* stages conduct at rest.
xmcopy pull fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmshed pull vbn vss vss sky130_fd_pr__nfet_01v8 w=4.45 l=1 ad=1.29 as=1.29 pd=9.48 ps=9.48
* 2.4 to 4.4 mA into the coupling capacitors from a 1.6 V line (startup, ss_hot and ff_cold)
xmpull vcm pull vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* Miller compensation of the sink loop, 0.98 pF, 69 degrees or more with the pads alone
xrzero2 pull comp2 vss sky130_fd_pr__res_high_po_0p69 l=4.2
xccomp2 comp2 vcm sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends vcmref
