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
xmtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsense fold vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmref gate ref tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfold fold fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmmirror gate fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output stage, 50 uA standing
* 100 um at minimum length sources 12 mA into the coupling capacitors at power-up (vcmref_startup, tt).
* The output sinks no more than 50 uA, so a load that pushes current into vcm lifts it.
xmout vcm gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmsink vcm vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Miller compensation, 0.40 pF
* 2.5 kohm keeps the zero in the left half plane, since 1/gm of the output reaches 1.3 kohm (vcmref_out, tt)
xrzero gate comp vss sky130_fd_pr__res_high_po_0p69 l=4.2
xccomp comp vcm sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends vcmref
