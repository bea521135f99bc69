* bias: constant-gm reference with start-up
.subckt bias vbn vbp vneg vdd vss

* core
* Both diodes are the shared unit devices at 50 uA, the same condition as the
* ideal 50 uA diodes that stand in for this block in the block benches.
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.73 kohm in ngspice at tt, heads included, trimmed for 50 uA in the unit
* nfet at Vds 0.6 V.
xrs ns vss vss sky130_fd_pr__res_high_po_1p41 l=6.3

* NEG bias
* A copy of the NEG's M1 as a diode on a fifth of the unit pfet (12 uA, bias_op
* at tt), so M1 saturates at a constant-gm current and its window follows it.
xp3 vneg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 vneg vneg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* With vbn low, st rises and xs3 pulls vbp down into vbn. xs2 is LVT so that
* st falls well below the final vbn. A standard xs2 with a wider xs3 held vbp at
* vbn at ss_cold, and the core stalled at 1 uA.
xs1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 st vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 vbp st vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
