* pkdet: full-wave source-coupled peak detector with replica reference
.subckt pkdet inp inn pk ref vbn vdd vss

* detector, held on hp
* 64 um2 a device, so that the flip spreads 1.4 % sigma (front_offset, 20 samples, tt);
* at 32 um2 it was 1.8 %. Their gates take about 0.12 pF a side of pa2's load, and pa2's
* own load capacitors are smaller by as much. 1.9 uA from vbn droops hp by 1.4 mV over
* 7 UI with no signal at all (pkdet_tran, tt).
xm1 vdd inp hp vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2 vdd inn hp vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmd1 hp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchp hp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* input common mode
xrcp inp cm vss sky130_fd_pr__res_high_po_0p69 l=42
xrcn inn cm vss sky130_fd_pr__res_high_po_0p69 l=42
xccm cm vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* replica on the common mode, held on hr
* Eight detector devices at five units of the droop current. With no signal a detector device
* carries half a unit, so a replica device runs at 1.25 times its current and hp sits nVt ln(1.25)
* above rs. That term rises with temperature and lowers the flip point, and the softer maximum
* at hot raises it; at 1.25 they balance, where eight units (nVt ln 2) put the flip 20 % lower
* at ss_hot than at tt. The length must equal the detector's, because a replica at L=8 sat
* 10 mV away at the hold nodes.
xm3 vdd cm rs vss sky130_fd_pr__nfet_01v8 w=128 l=4 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
xmd2 rs vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchr hr vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* threshold, hr above the replica's source by 5 uA in rt
* The threshold is a ratio of vdd and two resistors, so the flip point does not follow the
* bias current. A divider from pa2's common mode to vdd follows pa2's drop, which moves
* 9 % sigma with the bias block's mismatch (front_offset, tt, 20 samples). rt puts the flip
* for the lane's own stimulus (PRBS7 at 60 mVppd with both aggressors) at 304 mVppd at tt
* and 294 mVppd at ss_cold, the lowest corner (model bench's detector run).
xrt hr rs vss sky130_fd_pr__res_high_po_1p41 l=19
xpc hr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The current leaves rs through a copy, so xm3 keeps the current of its five units.
xpd sg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmsd sg sg vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms rs sg vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* threshold current, 0.6 vdd across 14 units of rt's width
* LVT copies, because a standard pfet this long needs 1.3 to 1.6 V of vgs at 5 uA and left
* the error amplifier no room. With rt and the units 0.69 um wide the threshold spread
* 0.55 % sigma, at 1.41 um 0.37 % (pkdet at its operating point, 20 samples, tt).
xra1 vdd ra1 vss sky130_fd_pr__res_high_po_0p35 l=200
xra2 ra1 vr vss sky130_fd_pr__res_high_po_0p35 l=200
xrb1 vr rb1 vss sky130_fd_pr__res_high_po_0p35 l=200
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=200
xrb3 rb2 vss vss sky130_fd_pr__res_high_po_0p35 l=200
xr1u1 f r1 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u2 r1 r2 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u3 r2 r3 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u4 r3 r4 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u5 r4 r5 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u6 r5 r6 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u7 r6 r7 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u8 r7 r8 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u9 r8 r9 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u10 r9 r10 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u11 r10 r11 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u12 r11 r12 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u13 r12 r13 vss sky130_fd_pr__res_high_po_1p41 l=63.3
xr1u14 r13 vss vss sky130_fd_pr__res_high_po_1p41 l=63.3
xps f pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* error amplifier, f onto vr
* The copies' gates and xcc on pg make the dominant pole, against the one at f from the
* 213 kohm string. With twice this tail and no xcc a 50 mV supply step rang for 2 us
* (pkdet alone, tt).
xna da f tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnr pg vr tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpa da da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr pg da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gain stage, pk above ref when hp is above hr
* Gain 9.5 so pdcomp can stay small. 360 um2 a device for 0.25 mV sigma.
* The cascodes keep pdcomp's kickback off the hold nodes, where the detector would rectify it.
xm5 cr hp sa vss sky130_fd_pr__nfet_01v8 w=240 l=1.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xm6 cp hr sa vss sky130_fd_pr__nfet_01v8 w=240 l=1.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
* Tail at a tenth of the unit's current density, from a copy of the threshold current, because
* sa sits only 0.14 to 0.25 V up and two vbn units left the tail 37 mV under Vdsat at ss_hot.
* 22 units of 5 uA give 104 uA at tt. The current follows vdd over rt's poly like the loads, so
* the stage's gain does not move with the poly corner. Least margin 57 mV at ss_cold among the
* locked corners, 39 mV at ss_low_rc (headroom bench).
xpt tb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmtb tb tb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt sa tb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=22 mult=22 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7 ref vdd cr vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm8 pk vdd cp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 10 kohm, outputs at 1.37 V for pdcomp
xrlp vdd pk vss sky130_fd_pr__res_high_po_2p85 l=86.4
xrlr vdd ref vss sky130_fd_pr__res_high_po_2p85 l=86.4
.ends pkdet
