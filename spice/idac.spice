* idac: 8-bit steered current DAC on a replica of the NEG's M2 and M1
.subckt idac c0 c1 c2 c3 c4 c5 c6 c7 vctrl vneg vdd vss

* reference, vneg across R'
* The loop forces ref to vneg, so the full scale is vneg/R' times R. That is a
* resistor ratio times vneg, which is 0.806 to 0.809 V at the four locked corners
* and 0.773 to 0.869 V at the crossings (headroom bench, op).
* The tail shares vneg's gate drive, so its Vdsat is 0.17 to 0.28 V and only a pair
* in weak inversion leaves it room. At 2/1 the pair put the tail 31 mV under Vdsat
* at tt. Now the tail keeps 83 mV at ss_hot, the least of the locked corners, and
* 72 mV at ss_low_rc (headroom bench).
xtail tail vneg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinr fold ref tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xinv pbias vneg tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xldr fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldg pbias fold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 128 units, 12.6 uA. The unit gates on pbias (965 um2) make the dominant pole.
xref ref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128
* R' is 5 units of 12.8 kohm. R below is 2 of the same units, so the span is 0.64 V.
xrr1 ref rr1 vss sky130_fd_pr__res_high_po_0p69 l=26
xrr2 rr1 rr2 vss sky130_fd_pr__res_high_po_0p69 l=26
xrr3 rr2 rr3 vss sky130_fd_pr__res_high_po_0p69 l=26
xrr4 rr3 rr4 vss sky130_fd_pr__res_high_po_0p69 l=26
xrr5 rr4 vss vss sky130_fd_pr__res_high_po_0p69 l=26

* binary sources, 100 nA a unit
* L=6 keeps the units saturated up to code 255 at ss_cold with vdd at 1.71 V.
xu0 src0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1 src1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xu2 src2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xu3 src3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xu4 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xu5 src5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xu6 src6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xu7 src7 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128

* steering, a set bit sends its current through R
* A clear bit sends it straight into the replica, which then always carries the
* full scale and holds its voltage whatever the code. The switches are wide so
* that the source nodes sit at 1.0 to 1.2 V (tt) and leave the units more Vsd.
* With 0.42 um switches the step at code 128 fell to 0.52 LSB at ss_cold.
xon0 vctrl cb0 src0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff0 rep c0 src0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon1 vctrl cb1 src1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff1 rep c1 src1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon2 vctrl cb2 src2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff2 rep c2 src2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon3 vctrl cb3 src3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff3 rep c3 src3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon4 vctrl cb4 src4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff4 rep c4 src4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon5 vctrl cb5 src5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff5 rep c5 src5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon6 vctrl cb6 src6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff6 rep c6 src6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon7 vctrl cb7 src7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff7 rep c7 src7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit inverters
xip0 cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin0 cb0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip1 cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin1 cb1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip2 cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin2 cb2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip3 cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin3 cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip4 cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin4 cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip5 cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin5 cb5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip6 cb6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin6 cb6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip7 cb7 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin7 cb7 c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, vctrl = rep + I_dac R
xro1 vctrl ro1 vss sky130_fd_pr__res_high_po_0p69 l=26
xro2 ro1 rep vss sky130_fd_pr__res_high_po_0p69 l=26

* replica of M2 over M1, 48 fingers of each
* 25 uA over 48 fingers is 0.52 uA a finger, which puts code 0 at the top of
* the gain curve (vctrl 0.52 V, idac_codes at tt; 1.16 V at code 255).
xrep2 rep rep repx vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=48 ad=8.7 as=9.0625 pd=73.92 ps=77
xrep1 repx vneg vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5

.ends idac
