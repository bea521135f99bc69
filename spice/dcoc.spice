* dcoc: offset loop from pa2 back into the VGA loads
.subckt dcoc inp inn outp outn hold pre_n vbn vdd vss

* low-pass, 5 Mohm a side
* Split in five so that pa2 sees only a tenth of the poly capacitance.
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

* hold and precharge switches
xshp fp5 hold gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshn fn5 hold gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspre gp pre_n gn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter capacitor, 2.9 pF across
* 5.4 kHz RC corner times a loop gain near 21 puts the closed-loop corner at 121 kHz
* (97 to 157 kHz over the corners, dcoc_loop).
xcf gp gn sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* preamp
* Gain of 13 ahead of the output pair, because the pair alone would give a loop gain near 4
* with the PAs' 10 dB. 22 um2 a device for about 1 mV sigma, gm/Id 21 at 25 uA (dcoc_loop, tt).
xm1 an gp sp vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
xm2 ap gn sp vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
xmt1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 24 kohm, output at 1.2 V for the output pair
xrlp vdd ap vss sky130_fd_pr__res_high_po_0p69 l=50
xrln vdd an vss sky130_fd_pr__res_high_po_0p69 l=50
* 1.8 pF across the preamp's outputs, a pole near 1.8 MHz. Without it the preamp's noise reached the
* VGA loads up to about 60 MHz and was half the noise at the slicers (front end, .noise, tt).
xcn ap an sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output pair
* 200 uA tail, so 170 uA can be steered. gm/Id 16.5 at 100 uA.
xm3 outp ap sg vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm4 outn an sg vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmt2 sg vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends dcoc
