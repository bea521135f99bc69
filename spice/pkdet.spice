* pkdet: full-wave source-coupled peak detector with replica reference
.subckt pkdet inp inn pk ref vbn vdd vss

* detector, held on hp
* 32 um2 a device is what pa2 can drive. 1.9 uA from vbn droops hp by 1.4 mV over
* 7 UI with no signal at all (pkdet_tran, tt).
xm1 vdd inp hp vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm2 vdd inn hp vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmd1 hp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchp hp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* common mode and threshold divider
* rg sits 0.284 of the way from the input common mode to vdd, 73 mV at pa2's 256 mV drop,
* so the threshold scales with pa2's own swing. The current into cm is part of the ratio.
xrcp inp cm vss sky130_fd_pr__res_high_po_0p69 l=42
xrcn inn cm vss sky130_fd_pr__res_high_po_0p69 l=42
xroff cm rg vss sky130_fd_pr__res_high_po_1p41 l=83
xrtop rg vdd vss sky130_fd_pr__res_high_po_1p41 l=322
xcrg rg vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* replica, held on hr
* Eight detector devices at eight times the current. The length must equal the
* detector's, because a replica at L=8 sat 10 mV away at the hold nodes.
xm3 vdd rg hr vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xmd2 hr vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchr hr vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* gain stage, pk above ref when hp is above hr
* Gain 9.5 so pdcomp can stay small. 360 um2 a device for 0.25 mV sigma.
* The cascodes keep pdcomp's kickback off the hold nodes, where the detector would rectify it.
xm5 cr hp sa vss sky130_fd_pr__nfet_01v8 w=240 l=1.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xm6 cp hr sa vss sky130_fd_pr__nfet_01v8 w=240 l=1.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xmt sa vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7 ref vdd cr vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm8 pk vdd cp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 10 kohm, outputs at 1.37 V for pdcomp
xrlp vdd pk vss sky130_fd_pr__res_high_po_2p85 l=86.4
xrlr vdd ref vss sky130_fd_pr__res_high_po_2p85 l=86.4
.ends pkdet
