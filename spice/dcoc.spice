* dcoc: integrating offset loop from pa2 back into the VGA loads
.subckt dcoc inp inn outp outn hold pre_n vbn vdd vss

* input resistors, 5 Mohm a side
* Split in five so that pa2 sees only a tenth of the poly capacitance. They carry no DC
* current, so their mismatch adds no offset.
xrfp1 inp fp1 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrfp2 fp1 fp2 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrfp3 fp2 fp3 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrfp4 fp3 fp4 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrfp5 fp4 fp5 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrfn1 inn fn1 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrfn2 fn1 fn2 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrfn3 fn2 fn3 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrfn4 fn3 fn4 vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrfn5 fn4 fn5 vss sky130_fd_pr__res_xhigh_po_0p35 l=147

* hold switches
xshp fp5 hold gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshn fn5 hold gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge switches
* Shorting the summing nodes, stage 1's outputs and the limiter's outputs leaves equal charge
* on the two integrating capacitors, which is zero correction. Stage 1's outputs sit at 0.86 V
* at ss_cold, where a standard-Vt switch stayed off and left 7 mV (dcoc_loop), so that one is LVT.
xspre gp pre_n gn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspx xp pre_n xn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspy yp pre_n yn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrating capacitors, 0.52 pF a side
* The integrator gives 1/(s R C) from pa2's output to the limiter's, and the output pair and the
* PAs give about 2 back, so the closed-loop corner is 132 kHz with the 300 uA output tail
* (front_ac, tt).
xcfp gp yn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcfn gn yp sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* input pair
* The loop leaves only the DCOC's own offset, and this pair is most of it. The DCOC is designed
* for 0.5 mV sigma at the slicer input, 0.43 mV of it from this pair at 160 um2 a device
* (0.48 mV in all, front_offset, 20 samples, tt). Its gates sit behind 5 Mohm, so their
* capacitance costs only noise gain, which the filter below takes out.
xm1 xn gp s1 vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xm2 xp gn s1 vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmt1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38

* stage 1 loads
* Gates on the midpoint of 2.2 Mohm a side, so the loads are diodes for common mode and current
* sources for the difference, with no common-mode loop. LVT keeps stage 1's outputs high enough
* for the limiter's tail at ss_cold. They carry 4.6 uA of the 11 uA, which keeps their gm, and so
* their part of the offset, at a tenth of the pair's (0.13 mV sigma).
xml1 xn xc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xml2 xp xc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrcp1 xp xcp vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrcp2 xcp xc vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrcn1 xn xcn vss sky130_fd_pr__res_xhigh_po_0p35 l=147
xrcn2 xcn xc vss sky130_fd_pr__res_xhigh_po_0p35 l=147

* bleed sources, 6 uA a side
* Standard-Vt at gm/Id near 4 and 192 um2, so they add 0.15 mV sigma.
xmb1 xn pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2 xp pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmbn pb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage 1 compensation, 1.27 pF across
* The integrating capacitors close round both stages. Without this the inner loop crossed at
* 93 MHz with no phase margin and rang at 13 MHz after a hold. With it, about 65 degrees at 7
* to 10 MHz over the corners.
xcx xp xn sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* limiter
* The 20 uA tail into 16.5 kohm bounds the difference of yp and yn near 0.3 V, about what the
* output pair needs to steer its whole tail, so the integrator cannot wind up beyond what the
* pair can use (dcoc_loop, overload). Its offset is divided by stage 1's gain of about 90.
xm5 yp xn s2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm6 yn xp s2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmt3 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrlp vdd yp vss sky130_fd_pr__res_high_po_0p69 l=34
xrln vdd yn vss sky130_fd_pr__res_high_po_0p69 l=34

* noise filter, 18 kohm a side and 1.07 pF across
* A pole near 1.9 MHz with the limiter's loads keeps the noise of both stages off the VGA loads.
* 130 kohm (0.5 MHz) took 6 uV more off the slicer noise (front end, .noise, tt) but put 0.9 dB
* of peaking into the closed-loop response (dcoc_loop, tt).
xrsp yp ap vss sky130_fd_pr__res_xhigh_po_0p35 l=2.5
xrsn yn an vss sky130_fd_pr__res_xhigh_po_0p35 l=2.5
xcd ap an sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* output pair
* 300 uA tail, because the high range's legs raise the VGA's offset current at code 0. With the
* 200 uA tail one sample of the first six left 50 uA there, and with 300 uA the least of 20 is
* 100 uA with the wider VGA (front_offset, tt, CI run of 0fc6aa2). The gates sit near
* vdd - 0.2 V, which leaves the tail 0.42 V or more over Vdsat at the locked corners and the
* crossings, at every code in both ranges (headroom bench).
xm3 outp ap sg vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm4 outn an sg vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmt2 sg vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends dcoc
